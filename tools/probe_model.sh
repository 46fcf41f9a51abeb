#!/bin/sh
# Builds a copy of the kit's PSP103 that prints every Newton iterate it is evaluated at with more
# than 3 V across a terminal pair, and a .spiceinit that loads it in place of the kit's build.
# Only for finding where a stalled run first diverged: at a converged point the copy computes
# exactly what the kit's model does, but the printing makes it slower.
set -eu

out=${1:?usage: probe_model.sh OUTPUT_FOLDER}
mkdir -p "$out"
out=$(cd "$out" && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech
source_dir=$kit/verilog-a/psp103
spiceinit=$kit/ngspice/.spiceinit

for file in "$source_dir/psp103.va" "$source_dir/PSP103_module.include" "$spiceinit"; do
    test -f "$file" || { echo "probe_model.sh: $file: no such file" >&2; exit 1; }
done
command -v openvaf >/dev/null || { echo "probe_model.sh: openvaf is not on PATH" >&2; exit 1; }

# the kit's sources are copied to a scratch folder, never into the repository
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$source_dir" "$work/psp103"
module=$work/psp103/PSP103_module.include

# The kit's own safe-operating-area check is switched on for every device, its six limits are
# replaced by 3 V (the rails are 1.32 V at most), and each message gets the time and a fixed word.
sed -i \
    -e 's/if (SWSOA > 0) begin/if (1) begin/' \
    -e 's/ > V\(GS\|GD\|DS\|GB\|SB\|DB\)_MAX) begin/ > 3.0) begin/' \
    -e 's/\$strobe("%M: \(V[a-z]*\)=%g has exceeded V[a-z_]*=%g", \([^,]*\), [A-Z_]*);/$strobe("probe t=%g \1=%g", $abstime, \2);/' \
    "$module"
test "$(grep -c 'if (1) begin' "$module")" -ge 1 || { echo "probe_model.sh: the SOA switch was not found" >&2; exit 1; }
test "$(grep -c '> 3.0) begin' "$module")" -eq 6 || { echo "probe_model.sh: the six SOA limits were not found" >&2; exit 1; }
test "$(grep -c '"probe t=%g' "$module")" -eq 6 || { echo "probe_model.sh: the six SOA messages were not found" >&2; exit 1; }

openvaf -D__NGSPICE__ -DSOAcheck --target_cpu generic -o "$out/psp103.osdi" "$work/psp103/psp103.va" > "$out/openvaf.log" 2>&1 \
    || { cat "$out/openvaf.log" >&2; exit 1; }

# the kit's model list with this build in place of psp103.osdi
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    echo "set norefvalue"
    echo "set numdgt=10"
    for model in mosvar psp103_nqs r3_cmc; do
        echo "osdi $kit/ngspice/osdi/$model.osdi"
    done
    echo "osdi $out/psp103.osdi"
    echo "echo probe model loaded"
} > "$out/spiceinit"
