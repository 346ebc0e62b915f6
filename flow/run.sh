#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
if [[ ! -f rtl/adc_controller.sv || ! -f flow/config.mk ]]; then
  echo "run.sh: start from the project root" >&2
  exit 2
fi
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "run.sh: FLOW_HOME does not point to OpenROAD-flow-scripts" >&2
  exit 2
fi

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results} "$work/flow.log"

# synthesis to final report
start=$SECONDS
if ! make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: $((SECONDS - start)) s wall time" >&2

# figures
python3 -m measure.flow_report "$work"
