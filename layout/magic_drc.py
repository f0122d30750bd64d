#!/usr/bin/env python3
# Magic DRC of a drawn cell

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SCRIPT = """crashbackups stop
gds readonly true
gds flatten true
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ puts "CELL_MISSING"; quit -noprompt }}
load {cell}
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
puts "DRC_COUNT [drc list count total]"
foreach {{rule boxes}} [drc listall why] {{ puts "DRC_RULE [llength $boxes] $rule" }}
quit -noprompt
"""


def main():
    gds = Path(sys.argv[1]).resolve()
    cell = sys.argv[2] if len(sys.argv) > 2 else gds.stem
    if not gds.is_file():
        print(f"magic drc: no {gds}")
        return 1
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

    # Run Magic in a scratch folder, since it leaves files where it starts
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "drc.tcl"
        script.write_text(SCRIPT.format(gds=gds, cell=cell))
        print(f"== Magic DRC of {cell} (full rules)")
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                                cwd=folder, capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr

    if "CELL_MISSING" in output:
        print(f"magic drc: {cell} was not read from {gds}")
        return 1
    count = re.search(r"^DRC_COUNT (\d+)", output, re.M)
    if not count:
        print(output[-2000:])
        print("magic drc: no error count in Magic's output")
        return 1
    for number, rule in re.findall(r"^DRC_RULE (\d+) (.*)$", output, re.M):
        print(f"  {int(number):6d}  {rule}")
    total = int(count.group(1))
    print(f"magic drc: {total} errors")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
