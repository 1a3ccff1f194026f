import statistics

import pytest

from sugiweave.analysis import tables
from sugiweave.analysis.tables import TableError

CONFIG = """
[[corner]]
name = "hot"
process = "ff"
res = "bcs"
cap = "bcs"
vdd = 1.08
temp = 85

[[corner]]
name = "cold"
process = "ss"
vdd = 1.32
temp = -40

[[spec]]
name = "idd_ma"
figure = "op.idd_ma"
max = 8
unit = "mA"

[[spec]]
name = "gain_db"
figure = "ac.gain_min_db"
min = 16
unit = "dB"

[[spec]]
name = "res_error_pct"
figure = "res.value_error_pct"
max = 2
unit = "%"
corners = ["tt"]

[[spec]]
name = "gain_mc_db"
figure = "ac.gain_min_db"
min = 16
unit = "dB"
samples = 3

[[spec]]
name = "idd_mc_ma"
figure = "op.idd_ma"
max = 8
unit = "mA"
samples = 3
"""
HEADER = "row,where,value,unit,netlist\n"
BENCHES = ["op", "ac", "res"]


def files(tmp_path, lines):
    config = tmp_path / "study.toml"
    config.write_text(CONFIG)
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "".join(f"{line},schematic\n" for line in lines))
    return config, values


def table_line(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


# CROSSINGS: THE WORST OF TWO, IN EITHER ORDER
@pytest.mark.parametrize("hot, cold, worst", [
    (7.9, 7.0, "hot"), (7.0, 7.9, "cold")])
def test_highest_current_is_the_worst(tmp_path, hot, cold, worst):
    config, values = files(tmp_path, [f"idd_ma,hot vdd=1.2,{hot},mA", f"idd_ma,cold vdd=1.2,{cold},mA"])
    text, missing = tables.crossings(["hot", "cold"], [(config, values, ["op"])])
    assert not missing
    assert table_line(text, "idd_ma").endswith(f"| {worst} | 0.1 |")


@pytest.mark.parametrize("hot, cold, worst", [
    (16.2, 17.0, "hot"), (17.0, 16.2, "cold")])
def test_lowest_gain_is_the_worst(tmp_path, hot, cold, worst):
    config, values = files(tmp_path, [f"gain_db,hot,{hot},dB", f"gain_db,cold,{cold},dB"])
    text, _ = tables.crossings(["hot", "cold"], [(config, values, ["ac"])])
    assert table_line(text, "gain_db").endswith(f"| {worst} | 0.2 |")


@pytest.mark.parametrize("value, mark, margin", [
    (8.01, "8.01 (miss)", "-0.01"), (7.99, "7.99", "0.01")], ids=["just-past", "just-inside"])
def test_limit_edges(tmp_path, value, mark, margin):
    config, values = files(tmp_path, [f"idd_ma,hot vdd=1.2,{value},mA", "idd_ma,cold vdd=1.2,5,mA"])
    text, _ = tables.crossings(["hot", "cold"], [(config, values, ["op"])])
    line = table_line(text, "idd_ma")
    assert f"| {mark} |" in line
    assert line.endswith(f"| hot | {margin} |")


def test_row_held_at_fewer_corners_is_printed_not_judged(tmp_path):
    config, values = files(tmp_path, ["res_error_pct,hot,9,%", "res_error_pct,cold,14,%"])
    text, _ = tables.crossings(["hot", "cold"], [(config, values, ["res"])])
    line = table_line(text, "res_error_pct")
    assert "(miss)" not in line
    assert "held at tt, printed" in line


def test_row_is_judged_at_a_crossing_it_names(tmp_path):
    config, values = files(tmp_path, ["res_error_pct,hot,9,%", "res_error_pct,cold,1,%"])
    config.write_text(CONFIG.replace('corners = ["tt"]', 'corners = ["tt", "hot"]'))
    text, _ = tables.crossings(["hot", "cold"], [(config, values, ["res"])])
    line = table_line(text, "res_error_pct")
    assert "| 9 (miss) | 1 |" in line
    assert line.endswith("| hot | -7 |")


def test_a_bench_with_no_figure_anywhere_is_named(tmp_path):
    # ac gave nothing at either crossing, so its row must still stand, without figures
    config, values = files(tmp_path, ["idd_ma,hot vdd=1.2,7,mA", "idd_ma,cold vdd=1.2,7,mA"])
    text, missing = tables.crossings(["hot", "cold"], [(config, values, BENCHES)])
    assert "| none | none |" in table_line(text, "gain_db")
    assert "gain_db at hot" in missing and "gain_db at cold" in missing


def test_no_row_of_the_benches_fails(tmp_path):
    config, values = files(tmp_path, ["idd_ma,hot vdd=1.2,7,mA"])
    with pytest.raises(TableError, match="no row of the benches"):
        tables.crossings(["hot"], [(config, values, ["noise"])])


def test_missing_figure_is_named(tmp_path):
    config, values = files(tmp_path, ["gain_db,hot,17,dB"])
    text, missing = tables.crossings(["hot", "cold"], [(config, values, ["ac"])])
    assert "| none |" in table_line(text, "gain_db")
    assert missing == ["gain_db at cold"]
    out = tmp_path / "report.md"
    assert tables.main(["crossings", str(out), "run", "hot,cold", str(config), str(values),
                        "ac"]) == 1
    assert "| none |" in out.read_text()


@pytest.mark.parametrize("lines, message", [
    (["gain_db,hot,seventeen,dB"], "unreadable line"),
    (["gain_db,hot"], "unreadable line"),
    (["gain_db,hot,nan,dB"], "not finite"),
    (["noise_db,hot,3,dB"], "in no [[spec]]"),
    (["gain_mc_db,hot,17,dB"], "in no [[spec]]"),
], ids=["word", "short", "nan", "unknown-row", "sampled-row"])
def test_garbled_values_fail(tmp_path, lines, message):
    config, values = files(tmp_path, lines)
    with pytest.raises(TableError, match=message.replace("[", r"\[").replace("]", r"\]")):
        tables.crossings(["hot", "cold"], [(config, values, BENCHES)])


def test_missing_inputs_fail(tmp_path):
    config, values = files(tmp_path, ["gain_db,hot,17,dB"])
    with pytest.raises(TableError, match="no corner named warm"):
        tables.crossings(["hot", "warm"], [(config, values, ["ac"])])
    with pytest.raises(TableError):
        tables.crossings(["hot"], [(config, tmp_path / "none.csv", ["ac"])])
    values.write_text("gain_db,hot,17,dB,schematic\n")
    with pytest.raises(TableError, match="not a signoff values.csv"):
        tables.crossings(["hot"], [(config, values, ["ac"])])
    assert tables.main(["crossings", str(tmp_path / "r.md"), "run", "hot", str(config),
                        str(tmp_path / "none.csv"), "ac"]) == 1


# MISMATCH SAMPLES
def samples(row, where, numbers, unit):
    return [f"{row},{where} sample {k + 1},{value},{unit}" for k, value in enumerate(numbers)]


@pytest.mark.parametrize("gains, idds, gain_worst, idd_worst", [
    ([17.0, 16.5, 17.4], [7.1, 7.9, 7.3], ("16.5", "2"), ("7.9", "2")),
    ([16.5, 17.0, 17.4], [7.9, 7.1, 7.3], ("16.5", "1"), ("7.9", "1")),
], ids=["worst-second", "worst-first"])
def test_spread_gives_mean_sigma_and_worst(tmp_path, gains, idds, gain_worst, idd_worst):
    config, values = files(tmp_path, ["gain_mc_db,tt,17.1,dB"] + samples("gain_mc_db", "tt", gains, "dB")
                           + samples("idd_mc_ma", "sf vdd=1.2", idds, "mA"))
    text = tables.spread(config, values)
    gain = table_line(text, "gain_mc_db").split(" | ")
    assert gain[3:] == ["tt", "3", f"{statistics.fmean(gains):.4g}",
                        f"{statistics.stdev(gains):.4g}", gain_worst[0], gain_worst[1] + " |"]
    idd = table_line(text, "idd_mc_ma").split(" | ")
    assert idd[3] == "sf vdd=1.2"
    assert idd[7:] == [idd_worst[0], idd_worst[1] + " |"]


def test_spread_by_hand(tmp_path):
    # 7, 8 and 9 mA: mean 8, sample sigma 1
    config, values = files(tmp_path, samples("gain_mc_db", "tt", [16, 17, 18], "dB")
                           + samples("idd_mc_ma", "sf", [7, 8, 9], "mA"))
    line = table_line(tables.spread(config, values), "idd_mc_ma")
    assert "| 3 | 8 | 1 | 9 | 3 |" in line


def test_spread_fails_on_a_short_count(tmp_path):
    config, values = files(tmp_path, samples("gain_mc_db", "tt", [16, 17, 18], "dB")
                           + samples("idd_mc_ma", "sf", [7, 8], "mA"))
    with pytest.raises(TableError, match="idd_mc_ma at sf has 2 samples, not 3"):
        tables.spread(config, values)


def test_spread_fails_on_a_row_without_samples(tmp_path):
    config, values = files(tmp_path, samples("gain_mc_db", "tt", [16, 17, 18], "dB"))
    with pytest.raises(TableError, match="idd_mc_ma has no samples"):
        tables.spread(config, values)


def test_spread_gives_each_corner_its_line(tmp_path):
    config, values = files(tmp_path, samples("gain_mc_db", "tt", [16, 17, 18], "dB")
                           + samples("idd_mc_ma", "hot vdd=1.2", [9, 10, 11], "mA")
                           + samples("idd_mc_ma", "cold vdd=1.2", [7.9, 7.0, 7.1], "mA"))
    lines = [line for line in tables.spread(config, values).splitlines()
             if line.startswith("| idd_mc_ma |")]
    assert len(lines) == 2
    assert "| hot vdd=1.2 | 3 | 10 | 1 | 11 | 3 |" in lines[0]
    assert "| cold vdd=1.2 | 3 |" in lines[1] and lines[1].endswith("| 7.9 | 1 |")
