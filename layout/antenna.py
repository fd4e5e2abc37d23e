# Magic's antenna check on drawn cells: python3 layout/antenna.py CELL [CELL ...]
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RCFILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic",
                      "sky130A.magicrc")

# antennacheck reports its violations only with debug on; without it they go to feedback
# boxes that a batch run cannot read
SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell} -dereference
select top cell
expand
extract do local
extract no all
extract all
antennacheck debug
antennacheck
quit -noprompt
"""


def check(cell):
    """Devices extracted from cell and the violations found, each as its report lines;
    exits on anything it cannot read."""
    gds = os.path.join(ROOT, "build", "gds", cell + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"antenna: {gds} is missing (make layout)")
    work = os.path.join(ROOT, "build", "antenna", cell)
    os.makedirs(work, exist_ok=True)
    ext = os.path.join(work, cell + ".ext")
    if os.path.exists(ext):
        os.remove(ext)
    with open(os.path.join(work, "antenna.tcl"), "w") as f:
        f.write(SCRIPT.format(gds=gds, cell=cell))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RCFILE, "antenna.tcl"],
                         cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                         timeout=600)
    log = run.stdout + run.stderr
    with open(os.path.join(work, "antenna.log"), "w") as f:
        f.write(log)
    lines = log.splitlines()
    if run.returncode != 0 or "Running antenna checks." not in lines \
            or "antennacheck finished." not in lines:
        sys.exit(f"antenna: {cell}: no antennacheck summary in Magic's output"
                 f" (exit {run.returncode}); see {work}/antenna.log")
    devices = sum(1 for line in open(ext) if line.startswith("device ")) \
        if os.path.isfile(ext) else 0
    if devices == 0:
        sys.exit(f"antenna: {cell}: Magic extracted no device; nothing was checked")
    found = []
    for i, line in enumerate(lines):
        if line.startswith("Antenna violation detected"):
            found.append(lines[i:i + 4])
    if log.count("Effective antenna ratio") != len(found) \
            or any(len(v) < 4 or not v[1].startswith("Effective") for v in found):
        sys.exit(f"antenna: {cell}: output not understood; see {work}/antenna.log")
    return devices, found


def main(cells):
    if not cells:
        sys.exit("usage: antenna.py CELL [CELL ...]")
    total = 0
    for cell in cells:
        devices, found = check(cell)
        total += len(found)
        print(f"antenna: {cell}: {devices} devices extracted, every transistor gate checked,"
              f" {len(found)} violation(s)")
        for v in found:
            print("    " + "; ".join(v))
    print(f"antenna: {len(cells)} cell(s), {total} violation(s)")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
