from __future__ import annotations

import os
import sys
from pathlib import Path

from .dft import MeasureError, db, read_table, spectrum

F_HZ = 708e6
WINDOW_S = 1 / 12e6
AC_FILE, TRAN_FILE = "tran_ac.txt", "tran.txt"


def measure(folder: Path) -> dict[str, float]:
    # ac gain at the tone
    ac = read_table(folder / AC_FILE, ("frequency", "v(outp,outn)", "v(rfin)"))
    if len(ac["frequency"]) != 1 or abs(ac["frequency"][0].real - F_HZ) > 1:
        raise MeasureError(f"{AC_FILE}: expected one point at {F_HZ / 1e6:g} MHz")
    gain_ac = db(ac["v(outp,outn)"][0] / ac["v(rfin)"][0])

    # transient gain over one window
    tran = read_table(folder / TRAN_FILE, ("time", "v(outp,outn)", "v(rfin)"))
    out = spectrum(tran["time"], tran["v(outp,outn)"], WINDOW_S).at(F_HZ)
    rfin = spectrum(tran["time"], tran["v(rfin)"], WINDOW_S).at(F_HZ)
    gain_tran = db(out / rfin)
    return {"gain_ac_708mhz_db": gain_ac, "gain_tran_708mhz_db": gain_tran,
            "gain_delta_db": abs(gain_ac - gain_tran)}


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tran_gain: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = measure(Path(folder))
    except MeasureError as err:
        print(f"tran_gain: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
