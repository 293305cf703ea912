#!/usr/bin/env bash
# Sign-off command bench 'flow' (and `make flow`): the calibration controller
# (rtl/autir_cal.sv) through the OpenROAD flow from scratch, ORFS in $FLOW_HOME on the platform
# ihp-sg13g2 (flow/config.mk, flow/constraint.sdc, flow/post_cts.tcl), with every output in
# build/flow/ (never committed); then OpenSTA on the routed design at each of the kit's two
# corners with that corner's Liberty alone (flow/report_corners.tcl), and at the typical one
# for power.
# Run from the project's root. Prints, as 'name = number':
#   setup_slack_slow_ns, hold_slack_slow_ns     slow Liberty (1.08 V, 125 C), ns
#   setup_slack_fast_ns, hold_slack_fast_ns     fast Liberty (1.32 V, -40 C), ns
#   setup_slack_typ_ns, hold_slack_typ_ns       typical Liberty (1.2 V, 25 C), ns
#   drv_violations_CORNER                       pins beyond the slew, capacitance or fanout limits
#   drc_violations                              the detailed router's DRC count after its last pass
#   area_um2                                    the block's outline (die area), um^2
#   cell_area_um2                               its standard cells, um^2
#   gate_trim_code, gate_t_valid_ns, gate_dout_errors
#                                               the final netlist (cells from the kit's Liberty
#                                               functions, zero delay) through rx's calibration
#                                               and data (flow/tb_activity.sv)
#   logic_power_lib_CORNER_mw                   OpenSTA's power report at the typ, slow and
#                                               fast Liberty with that run's activity over
#                                               rx's data part (a cross-check of the
#                                               logic_power bench, which is on transistors)
#   spice_differs                               1 if spice/autir_cal_cells.spice is not what
#                                               flow/netlist_to_spice.py makes of this run's
#                                               netlist (`make logic-spice` renews it), else 0
# The flow's own `make lvs` fails as installed (it checks nothing and writes "LVS not
# supported on this platform" in place of a report), so it is not run here: this bench judges
# timing, routing and the netlist; the layout it leaves (6_final.gds) is checked afterwards as
# a cell of its own, the kit's DRC deck and LVS (signoff/autir_cal.toml, `make logic-layout`).
# Exits non-zero when the flow, a report or a figure fails.
set -euo pipefail

# ORFS's flow folder: $FLOW_HOME, or where this machine has it
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "run_flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
for tool in openroad yosys iverilog vvp klayout python3; do
    command -v "$tool" > /dev/null || { echo "run_flow: $tool is not on PATH" >&2; exit 1; }
done
: "${PDK_ROOT:?run_flow: PDK_ROOT is not set}"

# its folder: build/flow, or FLOW_WORK (make logic-layout runs a flow of its own beside the
# sign-off's, into build/flow_layout)
work=${FLOW_WORK:-build/flow}
res=$work/results/ihp-sg13g2/autir_cal/base
logs=$work/logs/ihp-sg13g2/autir_cal/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

rm -rf "$work"
mkdir -p "$work"
# ORFS's Makefile runs one step at a time: a job server or -j inherited from a make above
# (make test runs this beside the macro's sign-off with make -j 2) would start its steps out
# of order
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" \
        FLOW_HOME="$FLOW_HOME" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "run_flow: the OpenROAD flow failed ($work/flow.log)" >&2
    exit 1
fi
for f in 6_final.odb 6_final.spef 6_final.v 6_final.gds; do
    [ -s "$res/$f" ] || { echo "run_flow: the flow wrote no $res/$f" >&2; exit 1; }
done
grep -h "autir post_cts" "$logs/4_1_cts.log"

# The final netlist through rx's calibration and data, zero delay, its cells' functions from
# the kit's Liberty (Yosys); the switching activity of the data part for the power reports
yosys -q -p "read_liberty -ignore_miss_func $lib/sg13g2_stdcell_typ_1p20V_25C.lib; write_verilog -noattr $work/cells_model.v" \
    > "$work/cells_model.log" 2>&1 || { cat "$work/cells_model.log"; echo "run_flow: Yosys failed" >&2; exit 1; }
iverilog -g2012 -o "$work/tb_activity.vvp" flow/tb_activity.sv "$res/6_final.v" "$work/cells_model.v" \
    > "$work/tb_activity.log" 2>&1 || { cat "$work/tb_activity.log"; echo "run_flow: iverilog failed" >&2; exit 1; }
vvp -n "$work/tb_activity.vvp" +vcd="$work/activity.vcd" > "$work/tb_activity.out" 2>&1 || { cat "$work/tb_activity.out"; echo "run_flow: the gate-level run failed" >&2; exit 1; }
[ -s "$work/activity.vcd" ] || { echo "run_flow: the gate-level run wrote no activity" >&2; exit 1; }
for name in gate_trim_code gate_t_valid_ns gate_dout_errors; do
    line=$(grep -E "^$name = -?[0-9.]+$" "$work/tb_activity.out" || true)
    [ "$(printf '%s\n' "$line" | grep -c .)" = 1 ] || {
        cat "$work/tb_activity.out"; echo "run_flow: no single '$name = ' line" >&2; exit 1; }
    figures+=("$line")
done

for corner in slow fast typ; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
        typ) liberty=$lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
    esac
    log=$work/sta_$corner.log
    if ! AUTIR_CORNER=$corner AUTIR_LIB=$liberty AUTIR_RESULTS=$res AUTIR_SDC=flow/constraint.sdc \
            AUTIR_VCD=$work/activity.vcd \
            openroad -exit -no_init flow/report_corners.tcl > "$log" 2>&1; then
        tail -n 40 "$log"
        echo "run_flow: OpenSTA at the $corner corner failed ($log)" >&2
        exit 1
    fi
    echo "== OpenSTA, $corner corner (routed, extracted, $(basename "$liberty") alone)"
    sed -n '/^max_delay\/setup group/,$p' "$log" | grep -v '^[a-z_]* = ' || true
    names="setup_slack_${corner}_ns hold_slack_${corner}_ns drv_violations_${corner} logic_power_lib_${corner}_mw"
    for name in $names; do
        line=$(grep -E "^$name = -?[0-9.]+$" "$log" || true)
        [ "$(printf '%s\n' "$line" | grep -c .)" = 1 ] || {
            echo "run_flow: no single '$name = ' line in $log" >&2; exit 1; }
        figures+=("$line")
    done
done

# The router's DRC count and the areas, from the flow's metrics
python3 - "$logs" <<'EOF' >> "$work/figures.txt"
import json, sys
logs = sys.argv[1]
def metric(stage, key):
    with open(f"{logs}/{stage}.json") as f:
        data = json.load(f)
    if key not in data:
        sys.exit(f"run_flow: {stage}.json has no {key}")
    return data[key]
print(f"drc_violations = {int(metric('5_2_route', 'detailedroute__route__drc_errors'))}")
print(f"area_um2 = {float(metric('6_report', 'finish__design__die__area')):.1f}")
print(f"cell_area_um2 = {float(metric('6_report', 'finish__design__instance__area__stdcell')):.1f}")
EOF

# The committed transistor netlist against this run's netlist
python3 flow/netlist_to_spice.py "$res/6_final.v" "$work/autir_cal_cells.spice"
if cmp -s "$work/autir_cal_cells.spice" spice/autir_cal_cells.spice; then
    differs=0
else
    differs=1
    diff "$work/autir_cal_cells.spice" spice/autir_cal_cells.spice | head -n 20 || true
fi

echo "== figures"
printf '%s\n' "${figures[@]}"
cat "$work/figures.txt"
echo "spice_differs = $differs"
