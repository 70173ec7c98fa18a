"""Chain S-parameters with the plate and feed inductance of the drawn core's cap_cmim."""

import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rostra_lna import band, touchstone  # noqa: E402
from rs_sweep import BENCH, KIT, MODELS, ROOT, run  # noqa: E402

EXTRACTED = ROOT / "build/extracted"

# Series inductance of cap_rfcmim at 79 GHz with 2 um feeds, from the kit's own
# formulas: the plate, both feeds, less the skin term. The top level already
# carries it for its own caps (lna_mim), so only the core's plates get it here.
WRAPPER = """.subckt cap_cmim_rf PLUS MINUS params: w=7u l=7u
.param lplate = {(0.353158*l/1u + 0.485684*l/w)*1e-12}
.param lfeed = {(6.03468 + 0.0814268*w/1u - 0.821243*log(2)/log(1.55))*1e-12}
.param lskin = {(1.18545 + 0.0695462*l/1u)*1e-12}
.param lseries = {lplate + 2*lfeed - lskin}
Lseries PLUS inner {lseries}
XC inner MINUS cap_cmim w={w} l={l}
.ends cap_cmim_rf
"""

CONTROL = """.control
set num_threads=1
sp lin 150 1e9 150e9
let Rbase = 50
wrs2p chain_fixed.s2p
alterparam ladder=1
reset
sp lin 150 1e9 150e9
let Rbase = 50
wrs2p chain_ladder.s2p
.endc
.end
"""


def deck(with_inductance):
    lines = [f"rostra-lna chain, core cap_cmim {'with' if with_inductance else 'without'} plate inductance",
             f".lib {MODELS}/cornerMOSlv.lib mos_tt", f".lib {MODELS}/cornerRES.lib res_typ",
             f".lib {MODELS}/cornerCAP.lib cap_typ", f".lib {MODELS}/cornerHBT.lib hbt_typ",
             ".temp 27", ".option reltol=1e-4", WRAPPER]
    # Take the drawn cells as extracted, so their wiring is counted
    sources = [ROOT / "circuits/coil.sp", EXTRACTED / "lna_core.spice", EXTRACTED / "lna_filter.spice",
               EXTRACTED / "lna_step.spice", EXTRACTED / "lna_detect.spice",
               ROOT / "circuits/rostra_lna.sp"]
    for path in sources:
        if not path.is_file():
            raise SystemExit(f"rfcmim-run: {path} is missing, run signoff extract first")
        text = path.read_text()
        if with_inductance and path.name == "lna_core.spice":
            text = text.replace(" cap_cmim ", " cap_cmim_rf ")
        lines.append(text)
    return "\n".join(lines) + BENCH + CONTROL


def main():
    folder = ROOT / "build/rfcmim_run"
    shutil.rmtree(folder, ignore_errors=True)
    print(f"{'caps':>18} {'coil':>7} {'S21 min dB':>11} {'S11 max dB':>11} {'rejection dB':>13} {'k min':>7}")
    for with_inductance in (False, True):
        label = "core plates with L" if with_inductance else "core plates bare"
        work = folder / ("inductive" if with_inductance else "plain")
        work.mkdir(parents=True)
        shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")
        print(f"rfcmim-run: running the chain, {label}")
        run(work, "chain.sp", deck(with_inductance))
        for variant in ("fixed", "ladder"):
            figures = band.chain_figures(touchstone.read_two_port(work / f"chain_{variant}.s2p"), variant)
            print(f"{label:>18} {variant:>7} {figures['s21_min_db']:11.2f} {figures['s11_max_db']:11.2f} "
                  f"{figures['rejection_db']:13.2f} {figures['k_min']:7.2f}")


if __name__ == "__main__":
    main()
