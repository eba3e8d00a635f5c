#!/usr/bin/env bash
# temtoa_logic through the stock flow, from a clean start, into $SIGNOFF_DIR or build/flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
target=${1:-finish}

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "run.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

# Yosys's abc hangs with a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[[ "$TERM" == dumb ]] && export TERM=xterm

for part in logs objects reports results; do
  rm -rf "$work/$part/ihp-sg13g2/temtoa"
done
mkdir -p "$work"
cd "$work"

make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  "$target"
