"""Resonator RS sweep: in-band loss against rejection at typical."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rostra_lna import band, touchstone  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"

# rsil at w = 4 um is about 1.75 ohm per um of length plus its heads
LENGTHS_UM = [0.5, 1, 1.3, 2, 4, 8, 16, 32, 64, 128, 256]

HEADER = f"""rostra-lna resonator RS sweep
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.temp 27
.option reltol=1e-4
.param rsl=0.5
.include {ROOT}/circuits/coil.sp
.include {ROOT}/circuits/lna_core.sp
.include {ROOT}/circuits/lna_step.sp
.include {ROOT}/circuits/lna_detect.sp
.include {ROOT}/circuits/rostra_lna.sp
"""

# lna_filter with its RS length swept, the rest as drawn
FILTER = re.sub(r"^XRS .*$", "XRS TOP LA VSS rsil w=4u l={rsl*1u}",
                (ROOT / "circuits/lna_filter.sp").read_text(), count=1, flags=re.M)

# the chain awake at typical between 50 ohm ports, fixed coil unless altered,
# on a supply feed of 100 pH and 0.3 ohm
BENCH = """VCC vsup 0 1.2
LSUP vsup vsupl 100p
RSUP vsupl vcc 0.3
IREF 0 iref 2.4m
VPD pd 0 0
VFC fc 0 0
VGS gs 0 0
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.param ladder=0
XDUT rfin rfout vcc 0 iref pd fc gs sat rostra_lna ladder={ladder}
"""


def resistance_deck(lengths):
    lines = [HEADER, FILTER, "V1 a 0 dc 1", "XR a b 0 rsil w=4u l={rsl*1u}", "VB b 0 0", ".control"]
    for index, length in enumerate(lengths):
        lines += [f"alterparam rsl={length}", "reset", "op", f"let r{index} = 1/i(VB)", f"print r{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


def sweep_deck(lengths):
    lines = [HEADER, FILTER, BENCH, ".control", "set num_threads=1"]
    for index, length in enumerate(lengths):
        lines += [f"alterparam rsl={length}", "reset", "sp lin 150 1e9 150e9", "let Rbase = 50",
                  f"wrs2p rs_{index}.s2p"]
    return "\n".join(lines + [".endc", ".end", ""])


def run(folder, name, text):
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=600)
    if result.returncode != 0 or "rror" in result.stdout:
        sys.exit(f"rs-sweep: ngspice failed on {name}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def main():
    folder = ROOT / "build/rs_sweep"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    # Measure each RS
    print("rs-sweep: measuring rsil")
    output = run(folder, "rs.sp", resistance_deck(LENGTHS_UM))
    ohms = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("r") and words[1] == "=":
            ohms[int(words[0][1:])] = float(words[2])
    if len(ohms) != len(LENGTHS_UM):
        sys.exit("rs-sweep: could not read every resistance")

    # Sweep the chain
    print("rs-sweep: running the chain at each RS")
    run(folder, "sweep.sp", sweep_deck(LENGTHS_UM))

    print(f"{'RS length um':>12} {'RS ohm':>8} {'S21 min dB':>11} {'S21 79 dB':>10} {'S21 55 dB':>10} {'rejection dB':>13}")
    for index, length in enumerate(LENGTHS_UM):
        network = touchstone.read_two_port(folder / f"rs_{index}.s2p")
        figures = band.chain_figures(network, f"RS {index}")
        s21 = 20 * np.log10(np.abs(network.s[:, 1, 0]))
        s21_55 = float(np.interp(55e9, network.f, s21))
        s21_79 = float(np.interp(79e9, network.f, s21))
        print(f"{length:12.1f} {ohms[index]:8.2f} {figures['s21_min_db']:11.2f} {s21_79:10.2f} {s21_55:10.2f} "
              f"{figures['rejection_db']:13.2f}")


if __name__ == "__main__":
    main()
