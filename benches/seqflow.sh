#!/usr/bin/env bash
set -euo pipefail

work=$SIGNOFF_DIR/orfs
final=$work/results/ihp-sg13g2/swo_seq/base/6_final.odb
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# FLOW
rm -rf "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        >"$SIGNOFF_DIR/flow.log" 2>&1; then
    tail -n 20 "$SIGNOFF_DIR/flow.log" >&2
    echo "seqflow: the flow failed, see $SIGNOFF_DIR/flow.log" >&2
    exit 1
fi

# TIMING, ONE CORNER AT A TIME
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$SIGNOFF_DIR/timing_$corner.log
    if ! SEQFLOW_CORNER=$corner SEQFLOW_LIBERTY=$lib SEQFLOW_ODB=$final SEQFLOW_SPEF=$SIGNOFF_DIR/final_$corner.spef \
            openroad -threads 2 -no_init -no_splash -exit benches/seqflow_timing.tcl >"$log" 2>&1; then
        tail -n 5 "$log" >&2
        echo "seqflow: timing at the $corner corner failed, see $log" >&2
        exit 1
    fi
    bash benches/seqflow_figure.sh "setup_slack_${corner}_ns" "$log"
    bash benches/seqflow_figure.sh "hold_slack_${corner}_ns" "$log"
done

# ROUTING AND ANTENNAS
log=$SIGNOFF_DIR/layout.log
if ! SEQFLOW_ODB=$final SEQFLOW_DRC=$SIGNOFF_DIR/final_drc.rpt SEQFLOW_ANTENNAS=$SIGNOFF_DIR/final_antennas.rpt \
        openroad -threads 2 -no_init -no_splash -exit benches/seqflow_layout.tcl >"$log" 2>&1; then
    tail -n 5 "$log" >&2
    echo "seqflow: the layout checks failed, see $log" >&2
    exit 1
fi
bash benches/seqflow_figure.sh violations "$log"
