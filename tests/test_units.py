import pytest

from sugiweave.units import Capacitance, Current, Length, Resistance, Voltage, count


@pytest.mark.parametrize("text,nm", [("0.13u", 130), ("130n", 130), ("0.13um", 130),
                                     ("7.5u", 7500), ("1mm", 1_000_000), (" 2u ", 2000)])
def test_length_strings(text, nm):
    assert Length.parse(text, "w").nm == nm


def test_length_pair():
    assert Length.parse((0.13, "um"), "l").nm == 130
    assert Length.parse((130, "nm"), "l").nm == 130


@pytest.mark.parametrize("bad", [0.13, 1, True, None, [0.13]])
def test_bare_numbers_raise_naming_the_field(bad):
    with pytest.raises(ValueError, match="^w:"):
        Length.parse(bad, "w")


@pytest.mark.parametrize("bad", ["0.13", "0.13x", "0.13uu", "u0.13", "", "1e", "abc",
                                 (0.13, "inch"), (0.13,), ("0.13", "um")])
def test_garbled_and_unknown_suffix_raise(bad):
    with pytest.raises(ValueError, match="^l:"):
        Length.parse(bad, "l")


def test_snap_to_grid():
    assert Length(7502).snap(5).nm == 7500
    assert Length(7503).snap(5).nm == 7505
    assert Length(-7).snap(5).nm == -5


def test_spice_text_is_exact():
    assert Length(130).spice() == "0.13u"
    assert Length(7500).spice() == "7.5u"
    assert Length(30000).spice() == "30u"


@pytest.mark.parametrize("nm,text", [(13065, "13.065u"), (123455, "123.455u"), (1, "0.001u"),
                                     (100005, "100.005u"), (1010, "1.01u"), (-7505, "-7.505u"),
                                     (0, "0u")])
def test_spice_text_keeps_every_nanometre(nm, text):
    assert Length(nm).spice() == text
    assert Length.parse(text, "l").nm == nm


@pytest.mark.parametrize("cls,text,si", [(Resistance, "50k", 50e3), (Resistance, "50kohm", 50e3),
                                         (Resistance, "1meg", 1e6), (Capacitance, "1.2pF", 1.2e-12),
                                         (Capacitance, "300f", 300e-15), (Current, "3.4mA", 3.4e-3),
                                         (Voltage, "1.2", 1.2), (Voltage, "1.08V", 1.08)])
def test_electrical(cls, text, si):
    assert cls.parse(text, "x").si == pytest.approx(si)


@pytest.mark.parametrize("cls,bad", [(Resistance, "50kF"), (Capacitance, "1.2pohm"),
                                     (Capacitance, 1.2e-12), (Current, "3.4mx")])
def test_electrical_refuses(cls, bad):
    with pytest.raises(ValueError, match="^x:"):
        cls.parse(bad, "x")


def test_count():
    assert count(2, "fingers") == 2
    for bad in (0, -2, 2.0, True, "2"):
        with pytest.raises(ValueError, match="^fingers:"):
            count(bad, "fingers")
