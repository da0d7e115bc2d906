#!/usr/bin/env bash
# netgen comparison of each leaf cell's netlist against the same cell's netlist at an earlier commit
set -euo pipefail
cd "$(dirname "$0")/.."
reference=${1:?usage: tools/compare_schematics.sh COMMIT [CELL ...]}
shift
cells=${*:-ota bias bootsw comparator capset ladder setsw decode phasebuf}
work=build/compare
rm -rf "$work" && mkdir -p "$work/old/xschem" "$work/home/.xschem"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
setup=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

# the whole folder at the reference, because the logic cells need their gate symbols beside them
git archive "$reference" xschem | tar -x -C "$work/old"

make --no-print-directory netlists >/dev/null
status=0
for cell in $cells; do
  [ -f "$work/old/xschem/$cell.sch" ] || { echo "$cell: no schematic at $reference"; status=1; continue; }
  (cd "$work/old/xschem" && HOME=$OLDPWD/$work/home xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
    --rcfile "$rc" -o "$OLDPWD/$work/old" "$cell.sch" >"$OLDPWD/$work/old/$cell.log" 2>&1) || true
  grep -qi "^\.subckt $cell " "$work/old/$cell.spice" || { echo "$cell: no netlist at $reference"; status=1; continue; }
  netgen -batch lvs "$work/old/$cell.spice $cell" "build/xschem/$cell.spice $cell" "$setup" "$work/$cell.out" \
    >"$work/$cell.log" 2>&1 || true

  # "match uniquely with property errors" is a size change, so only the bare line passes
  if grep -q "^Netlists match uniquely\.$" "$work/$cell.out" && ! grep -qi "property errors" "$work/$cell.out"; then
    echo "$cell: netlists match uniquely"
  else
    echo "$cell: netlists differ, see $work/$cell.out"
    status=1
  fi
done
exit $status
