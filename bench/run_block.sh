#!/usr/bin/env bash
# Run one block deck at one corner: bench/run_block.sh DECK CORNER [header.py options]
# Only the ip/ cells that the deck names are included.
set -euo pipefail
deck=$1
corner=$2
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
tag=$(echo "$corner $*" | tr -c 'A-Za-z0-9.\n-' '_' | sed 's/_*$//')
run="$root/build/blocks/$name/$tag"
mkdir -p "$run"

# assemble the deck: title, models, cells, body
{
  head -n 1 "$deck"
  python3 "$root/bench/header.py" "$corner" "$@"
  for cell in $(grep -v '^\*' "$deck" | grep -oE '\brcc_[a-z0-9_]+' | sort -u); do
    if [ -f "$root/ip/$cell.spice" ]; then echo ".include $root/ip/$cell.spice"; fi
  done
  tail -n +2 "$deck"
} > "$run/run.sp"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > "$run/.spiceinit"

echo "run_block: $name at $corner $* in $run"
cd "$run"
ngspice -b run.sp > run.log 2>&1 || { tail -n 20 run.log; echo "run_block: ngspice failed"; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
# A failed gmin step is only a warning when source stepping then finds the operating point.
if grep -iE 'error|failed' run.log | grep -qv 'Dynamic gmin stepping failed'; then
  grep -iE 'error|failed' run.log | head; exit 1
fi
