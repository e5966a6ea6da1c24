#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py    two-point trim bench over temperature and supply
# ---------------------------------------------------------------------------

"""Sign-off command bench for the trim row.

Every point simulates the whole sensor for one chopped pair after the hold,
driven by the fixed phase sequence, through the corner's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. The pair duty comes from the edge times. The trim line
goes through the 0 and 70 degC points at 3.0 V.
"""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from tayra import trim  # noqa: E402
from tayra.conversion import conversions, pairs  # noqa: E402
from tayra.edges import EdgeError, read_table  # noqa: E402

POINTS = [(temp, 3.0) for temp in (-20, 0, 27, 50, 70, 85)] + \
         [(temp, vdd) for vdd in (2.2, 3.6) for temp in (-20, 27, 85)]
STOP = "534u"
WORKERS = max(1, min(4, (os.cpu_count() or 2) // 2))

DECK = """tayra-duty trim point {temp} degC {vdd} V
.include {header}
.temp {temp}
.param vdd={vdd}
.include {netlist}
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {root}/spice/tayra_analog.spice
.include {root}/benches/common/phase_drive.spice
.include {root}/benches/common/sensor_sweep.spice

VBAT     BAT      0        {{vdd}}
RBAT     BAT      VDDA     10
CBAT     VDDA     0        100p
VLOGIC   LOGIC    0        {{vddl}}
RLOGIC   LOGIC    VDDL     10
CLOGIC   VDDL     0        100p
XSWEEP   VDDA VDDL 0 CMP_BUF tayra_sweep_pair

* second-order integration stalls at the comparator trip
.option maxord=1

.control
  set num_threads=1
  save v(xsweep.xsensor.s1_h) v(xsweep.xsensor.s2_h) v(cmp_buf)
  tran 100n {stop} 0 1u
  let s1  = v(xsweep.xsensor.s1_h)
  let s2  = v(xsweep.xsensor.s2_h)
  let cmp = v(cmp_buf)
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  wrdata point.txt s1 s2 cmp
.endc
.end
"""


def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim bench: ${name} is not set; run it through signoff")
    return value


def run_point(base: Path, header: str, netlist: str, temp: float, vdd: float) -> float:
    folder = base / f"point_{temp:g}C_{vdd:g}V"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "point.sp").write_text(DECK.format(
        temp=temp, vdd=vdd, header=header, netlist=netlist, kit=kit, root=ROOT, stop=STOP))

    run_env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "point.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, env=run_env,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    text = (folder / "point.log").read_text()
    if result.returncode != 0 or "Timestep too small" in text or "aborted" in text:
        raise RuntimeError(f"simulation at {temp:g} degC, {vdd:g} V failed; see {folder}/point.log")

    found = pairs(conversions(read_table(folder / "point.txt"), "s1", "s2", "cmp"))
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} pairs at {temp:g} degC, {vdd:g} V, expected one")
    return found[0].duty


def main() -> int:
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    base = Path(environment("SIGNOFF_DIR"))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {point: pool.submit(run_point, base, header, netlist, *point) for point in POINTS}
        try:
            duties = {point: future.result() for point, future in futures.items()}
        except (RuntimeError, EdgeError) as error:
            print(f"trim bench: {error}", file=sys.stderr)
            return 1

    results = base / "results.csv"
    rows = [",".join(trim.HEADER)] + [f"{temp:g},{vdd:g},{duty:.9f}"
                                      for (temp, vdd), duty in duties.items()]
    results.write_text("\n".join(rows) + "\n")
    for (temp, vdd), duty in duties.items():
        print(f"point {temp:g} degC {vdd:g} V: duty {duty:.6f}")
    return trim.main([str(results)])


if __name__ == "__main__":
    sys.exit(main())
