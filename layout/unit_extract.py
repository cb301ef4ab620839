"""One DAC unit cut from build/gds/tapir_cdac.gds, extracted alone by Magic (R15).

Two cuts of the same unit (column 3, row 4: a B7 unit inside the MSB sub-array):
  array   capm, metal 3 plate, via3, the metal 4 pad, its strap and 4.6 um of the line
  pad     the same without strap and line: only the metal 4 that lies over the capm,
          so every stray term of this cut is Magic's metal-4-over-capm term
Capacitance only, with the kit's tech (sky130A.magicrc); prints the device and every
other capacitance. Run after layout/tapir_cdac.py: python3 layout/unit_extract.py
"""
import os
import re
import subprocess
import gdstk

X, Y = 2.0 + 6.0 * 3, 48.0 + 5.9 * 4               # capm lower-left in tapir_cdac
KEEP = {(89, 44), (70, 20), (70, 44), (71, 20)}      # capm, met3, via3, met4
RC = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
WORK = "build/unit_extract"


def cut(name, x0):
    src = gdstk.read_gds("build/gds/tapir_cdac.gds").cells[0]
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    for lay in KEEP:
        polys = [p for p in src.polygons if (p.layer, p.datatype) == lay]
        win = gdstk.rectangle((x0, Y - 0.44), (X + 4.14, Y + 4.14))
        for p in gdstk.boolean(polys, win, "and", layer=lay[0], datatype=lay[1]):
            cell.add(p)
    cell.add(gdstk.Label("top", (X + 0.25, Y + 2.0), layer=71, texttype=5))
    cell.add(gdstk.Label("bot", (X + 2.0, Y - 0.3), layer=70, texttype=5))
    lib.write_gds("%s/%s.gds" % (WORK, name))
    tcl = ("gds read %s.gds\nload %s\nextract do local\nextract no resistance\n"
           "extract all\next2spice cthresh 0\next2spice -o %s.spice\nquit -noprompt\n") % (name, name, name)
    open("%s/%s.tcl" % (WORK, name), "w").write(tcl)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RC, "%s.tcl" % name],
                   cwd=WORK, check=True, capture_output=True)
    return open("%s/%s.spice" % (WORK, name)).read()


os.makedirs(WORK, exist_ok=True)
for name, x0 in (("unit_array", X - 1.2), ("unit_pad", X)):
    net = cut(name, x0)
    print("%s:" % name)
    for line in net.splitlines():
        if re.match(r"^[XC]", line):
            print("  " + line)
