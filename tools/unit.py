"""Run the block benches in benches/unit at the typical corner, outside CI."""

import glob
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
HEADER = f"""* typical corner: tt, 1.2 V, 27 C
.control
pre_osdi {MODELS}/osdi/psp103.osdi
pre_osdi {MODELS}/osdi/r3_cmc.osdi
pre_osdi {MODELS}/osdi/mosvar.osdi
.endc
.lib {MODELS}/models/cornerMOSlv.lib mos_tt
.lib {MODELS}/models/cornerRES.lib res_typ
.lib {MODELS}/models/cornerCAP.lib cap_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""


def main():
    build = os.path.join(ROOT, "build", "unit")
    os.makedirs(build, exist_ok=True)
    with open(os.path.join(build, "header_typical.spice"), "w") as handle:
        handle.write(HEADER)
    failures = 0
    for deck in sorted(glob.glob(os.path.join(ROOT, "benches", "unit", "*.spice"))):
        name = os.path.basename(deck)
        print(f"== {name}", flush=True)
        started = time.time()
        result = subprocess.run(["ngspice", "-b", deck], cwd=ROOT, capture_output=True, text=True)
        with open(os.path.join(build, name + ".log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        figures = [line for line in result.stdout.splitlines() if " = " in line and not line.startswith(" ")]
        print("\n".join(figures))
        print(f"   {time.time() - started:.0f} s, exit {result.returncode}", flush=True)
        failures += result.returncode != 0
    print(f"{failures} of the block benches failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
