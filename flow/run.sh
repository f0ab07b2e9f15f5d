#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_HOME" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow/run.sh: FLOW_HOME does not hold ORFS" >&2
  exit 1
fi

root=$(cd "$(dirname "$0")/.." && pwd -P)
work=$(realpath -m "$1")
case "$work/" in
  "$root/build/"*) ;;
  "$root/"*)
    echo "flow/run.sh: $work is inside the repository but not under build/" >&2
    exit 1 ;;
esac
mkdir -p "$work"

# every run starts from synthesis
for part in logs objects reports results; do
  rm -rf "$work/$part/ihp-sg13g2/sequencer"
done

# one core by default, as a CI job gets
cores=${NUM_CORES:-1}
echo "flow/run.sh: ORFS into $work with NUM_CORES=$cores"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish

# the hand-placed gate must survive with WCLK on B1 and on nothing else
netlist=$work/results/ihp-sg13g2/sequencer/base/6_final.v
gate=$(awk '/^ *sg13g2_a21o_1 clock_gate /, /;/' "$netlist" | tr -d ' \n')
case "$gate" in
  *".B1(WCLK)"*) ;;
  *)
    echo "flow/run.sh: no sg13g2_a21o_1 clock_gate with B1 on WCLK in $netlist" >&2
    exit 1 ;;
esac
loads=$(grep -c '(WCLK)' "$netlist" || true)
if [ "$loads" -ne 1 ]; then
  echo "flow/run.sh: WCLK reaches $loads pins in $netlist, expected the gate's B1 alone" >&2
  exit 1
fi
echo "flow/run.sh: clock_gate is an sg13g2_a21o_1 with B1 on WCLK"
