# por_plain.sh: sourced by por_trip_table.sh and por_ramp_table.sh. Writes a plain-ngspice copy of
# one of the reset's benches for a kit process corner and temperature at 1.8 V, and reads a
# figure back from a run's log. Needs root (the repository) and PDK_ROOT.
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# por_deck TITLE CORNER TEMP BENCH [SED]: the deck on stdout: the kit's combined .lib section for
# the corner (fet corner: the MOS-only block uses no resistor or capacitor of the kit), the cell,
# then the bench without its title line, through SED if given
por_deck() {
  echo "* $1"
  echo ".lib $lib $2"
  echo ".include $root/spice/tapir_por.spice"
  echo ".temp $3"
  echo ".param vdd=1.8"
  tail -n +2 "$root/benches/$4" | sed "${5:-}"
}

# fig NAME LOG: the last value printed as "NAME = value", or "fail"
fig() { awk -v k="$1" '$1 == k && $2 == "=" { v = $3 } END { if (v == "") print "fail"; else print v }' "$2"; }
