#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$(realpath -m "${1:-$root/build/work/dead_pump}")
limit=10
export PATH=$root/build/venv/bin:$PATH
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# COPY OF HEAD WITH THE BUG
# An existing folder is emptied only if it holds an earlier copy.
if [ -e "$copy" ] && [ ! -f "$copy/tests/faults/dead_pump.patch" ]; then
    echo "$copy exists and is not an earlier copy of the tree" >&2
    exit 2
fi
rm -rf "$copy"
mkdir -p "$copy"
git -C "$root" archive HEAD | tar -x -C "$copy"
patch -p1 -d "$copy" < "$root/tests/faults/dead_pump.patch"

# LOOP BENCH AT TT
cd "$copy"
make netlist
status=0
signoff sim signoff/subfracsyn.toml loop --corner tt --out "$copy/build/dead_pump" -j 1 \
    > "$copy/build/dead_pump.log" 2>&1 || status=$?
lock=$(grep -h '^lock_ppm = ' "$copy"/build/dead_pump/spec/loop/tt/command.log 2>/dev/null | tail -1 | cut -d' ' -f3)
echo "dead pump at tt: lock_ppm = ${lock:-none}, signoff sim exit $status, log $copy/build/dead_pump.log"

# The bug is caught when lock_ppm is missing or above its limit.
if [ -n "$lock" ] && python3 -c "import sys; sys.exit(float('$lock') > $limit)"; then
    echo "the loop bench passed the dead pump" >&2
    exit 1
fi
