#!/usr/bin/env bash
# DRC of the flow's final GDS on one thread: flow/orfs/drc.sh GDS OUT_DIR, the record on stdout
set -uo pipefail

if [ $# -ne 2 ]; then
  echo "usage: $0 GDS OUT_DIR" >&2
  exit 2
fi
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
kit=$PDK_ROOT/sky130A/libs.tech
platform_deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc

# KLayout writes a report named by a relative path beside the GDS, so both paths are made absolute
gds=$(realpath "$1")
rm -rf "$2" && mkdir -p "$2"
out=$(cd "$2" && pwd)

# The platform's deck fixes four threads in its text, so it runs from a copy set to one
echo "## Platform deck ($platform_deck, BEOL and off-grid rules), from a copy set to one thread"
sed 's/^threads(4)$/threads(1)/' "$platform_deck" > "$out/sky130hd.lydrc"
if [ "$(grep -c '^threads(' "$out/sky130hd.lydrc")" = 1 ] && grep -qx 'threads(1)' "$out/sky130hd.lydrc"; then
  status=0
  klayout -b -rd in_gds="$gds" -rd report_file="$out/platform.lyrdb" -r "$out/sky130hd.lydrc" > "$out/platform.log" 2>&1 || status=$?
  echo "klayout exit status: $status"
  python3 -m measure.drc "$out/platform.lyrdb" 2>&1 || echo "no count: the run failed"
else
  echo "not run: the copy of the deck does not set exactly one thread"
fi

echo "## Kit deck ($kit/klayout/drc/sky130A_mr.drc, FEOL, BEOL and off-grid rules), thr=1"
status=0
klayout -b -rd input="$gds" -rd top_cell=phasegen -rd report="$out/kit.lyrdb" -rd thr=1 \
  -rd feol=true -rd beol=true -rd offgrid=true \
  -r "$kit/klayout/drc/sky130A_mr.drc" > "$out/kit.log" 2>&1 || status=$?
echo "klayout exit status: $status"
python3 -m measure.drc "$out/kit.lyrdb" 2>&1 || echo "no count: the run failed"

# This deck exits with the number of rules that found markers, plus one
echo "## Kit check that pin and label shapes lie over drawn layers ($kit/klayout/drc/pin_label_purposes_overlapping_drawing.rb.drc), threads=1"
status=0
klayout -b -rd input="$gds" -rd top_cell_name=phasegen -rd report="$out/pins.lyrdb" -rd threads=1 \
  -r "$kit/klayout/drc/pin_label_purposes_overlapping_drawing.rb.drc" > "$out/pins.log" 2>&1 || status=$?
echo "klayout exit status: $status"
grep -E 'total error\(s\) among' "$out/pins.log" || echo "the check printed no total: the run failed"
python3 -m measure.drc "$out/pins.lyrdb" --listed-only 2>&1 || echo "no count: the run failed"

echo "## Magic ($kit/magic/sky130A.magicrc, DRC style drc(full))"
status=0
FLOW_GDS=$gds magic -dnull -noconsole -rcfile "$kit/magic/sky130A.magicrc" "$here/magic_drc.tcl" > "$out/magic.log" 2>&1 || status=$?
echo "magic exit status: $status"
if grep -q '^magic_markers = ' "$out/magic.log"; then
  sed -n '/^ *[0-9][0-9]*  /p; /^magic_markers = /p' "$out/magic.log"
else
  echo "Magic printed no count: the run failed"
fi
