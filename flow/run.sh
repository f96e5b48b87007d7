#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : antrate_dig through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
design=antrate_dig
results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base
activity=$work/activity
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd
lib_dir=$kit/lib
models=$kit/verilog
: "${FLOW_HOME:?FLOW_HOME is not set}"
threads=${FLOW_THREADS:-2}

fail() {
    echo "flow: $*" >&2
    exit 1
}

for tool in make openroad yosys iverilog vvp python3; do
    command -v "$tool" >/dev/null || fail "$tool is not on the PATH"
done

# ------------------------------------------------------------ stock flow
# Old results are removed first, so that a failed step can never leave an
# earlier run's figures behind. TMPDIR is short because abc hangs on a long
# one.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$activity"
mkdir -p "$work"
export TMPDIR=/tmp
start=$(date +%s)

if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="$threads" \
        OPENROAD_EXE="$(command -v openroad)" \
        YOSYS_EXE="$(command -v yosys)" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" | sed 's/^/  | /' >&2
    fail "the stock flow stopped, see build/flow/flow.log"
fi

# ------------------------------------------------------------ routing DRC
# The router leaves an empty report when it ends clean, so its own metric
# must agree with the report's count. Each antenna repair pass routes again
# and repeats the metric, and the last one holds.
[[ -f $reports/5_route_drc.rpt ]] || fail "no routing DRC report"
[[ -f $logs/5_2_route.json ]]     || fail "no routing metrics"
drc_report=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
drc_metric=$(grep -o '"detailedroute__route__drc_errors": *[0-9]*' "$logs/5_2_route.json" \
             | tail -n 1 | grep -o '[0-9]*$' || true)
[[ $drc_metric =~ ^[0-9]+$ ]] || fail "the routing metrics hold no DRC count"
(( drc_report == drc_metric )) || fail "DRC report ($drc_report) and metric ($drc_metric) differ"

# ------------------------------------------------------------ timing
# One session a corner, so that no corner's latency leaks into another's.
readout=$work/readout.log
: > "$readout"
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_CORNER=$corner \
    FLOW_LIB=$lib FLOW_SDC=$root/flow/constraint.sdc \
        openroad -exit -no_init -no_splash -threads "$threads" "$root/flow/report.tcl" \
        >> "$readout" 2>&1 || fail "the $corner readout failed, see build/flow/readout.log"
done

number='-?[0-9]+(\.[0-9]+)?'
figure() {
    local value
    value=$(awk -v key="$1" -v corner="$2" '$1 == "FLOW" && $2 == key && $3 == corner { print $4 }' "$readout")
    [[ $value =~ ^$number$ ]] || fail "no $1 figure at $2 in the readout"
    echo "$value"
}

# ------------------------------------------------------------ delays
# OpenSTA writes the routed cell and wire delays at the power corner, and
# every one of them must land on the netlist in Icarus. A file that is
# missing or only partly read fails the run.
mkdir -p "$activity"
tt_lib=$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
sdf=$activity/6_final_tt.sdf
FLOW_RESULTS=$results FLOW_LIB=$tt_lib FLOW_SDC=$root/flow/constraint.sdc FLOW_SDF=$sdf \
    openroad -exit -no_init -no_splash -threads "$threads" "$root/flow/delays.tcl" \
    >> "$readout" 2>&1 || fail "the SDF writer failed, see build/flow/readout.log"
[[ -s $sdf ]] || fail "no SDF of the routed netlist"

# ------------------------------------------------------------ activity
# The routed netlist runs in Icarus on the kit's timing cell models, with
# the SDF annotated, so that the glitches of the adder chains reach the
# activity. The kit's timing model of lpflow_bleeder_1 names a pin that it
# does not have, and its guard is set so that it is skipped; the netlist
# does not use the cell.
python3 "$root/flow/stimulus.py" "$activity" > "$activity/stimulus.log" 2>&1 \
    || fail "the stimulus writer failed, see build/flow/activity/stimulus.log"
iverilog -g2012 -gspecify -ginterconnect -Ttyp \
        -DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_TIMING_V \
        -o "$activity/activity_tb.vvp" \
        "$results/6_final.v" "$root/flow/activity_tb.sv" \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
        > "$activity/compile.log" 2>&1 \
    || fail "the routed netlist did not compile, see build/flow/activity/compile.log"

stretches=(convert cal)
for stretch in "${stretches[@]}"; do
    [[ -s $activity/$stretch.args ]] || fail "no arguments for the $stretch run"
    [[ -s $activity/$stretch.words ]] || fail "no expected words for the $stretch run"
    read -ra arguments < "$activity/$stretch.args"
    (cd "$activity" && vvp -n activity_tb.vvp -sdf-verbose "+sdf=${sdf##*/}" "${arguments[@]}") \
        > "$activity/$stretch.log" 2>&1 \
        || fail "the $stretch run failed, see build/flow/activity/$stretch.log"
    grep -q '^activity_tb done' "$activity/$stretch.log" \
        || fail "the $stretch run did not finish, see build/flow/activity/$stretch.log"
    [[ -s $activity/$stretch.vcd ]] || fail "the $stretch run wrote no activity file"
done

# ------------------------------------------------------------ annotation
# Icarus names every SDF entry that it cannot place, on one or two lines
# that carry the entry's line number, and is silent on the rest. The share
# placed is counted from the distinct lines named. It has no timing checks
# and skips TIMINGCHECK entries by design. A failed lookup can also end in
# a bare VPI error, which fails the run on its own. A Y that changes at
# the very edge of CLK2 shows delays that never landed.
sdf_delays=$(( $(figure sdf iopaths) + $(figure sdf interconnects) ))
(( sdf_delays > 0 )) || fail "the SDF holds no delays"
sdf_misses=0
for stretch in "${stretches[@]}"; do
    log=$activity/$stretch.log
    grep -q "^SDF INFO: Loading ${sdf##*/}" "$log" || fail "the $stretch run did not load the SDF"
    ! grep -q '^ERROR:' "$log" || fail "the $stretch run reported a VPI error, see build/flow/activity/$stretch.log"
    misses=$(awk '/^SDF (ERROR|WARNING)/ && !/TIMINGCHECK not supported/ {
                      entry = $0
                      if (match($0, /^SDF [A-Z]+: [^:]+:[0-9]+:/)) {
                          entry = substr($0, 1, RLENGTH)
                          sub(/^SDF [A-Z]+: /, "", entry)
                      }
                      if (!(entry in seen)) { seen[entry] = 1; count++ }
                  }
                  END { print count + 0 }' "$log")
    (( misses == 0 )) || fail "the $stretch run placed $(( sdf_delays - misses )) of $sdf_delays SDF delays, see build/flow/activity/$stretch.log"
    (( misses > sdf_misses )) && sdf_misses=$misses
    y_delay=$(awk '$1 == "activity_tb" && $2 == "y_delay_ns" { print $3 }' "$log")
    [[ $y_delay =~ ^$number$ ]] || fail "the $stretch run gave no output delay"
    awk -v delay="$y_delay" 'BEGIN { exit !(delay > 0.05) }' \
        || fail "Y of the $stretch run changes $y_delay ns after CLK2, so no delay landed"
done

# ------------------------------------------------------------ words
word_mismatches=0
word_lines=()
for stretch in "${stretches[@]}"; do
    result=$(python3 "$root/flow/words.py" "$activity/$stretch.words" "$activity/$stretch.y") \
        || fail "the words of the $stretch run could not be compared"
    read -r count total <<< "$result"
    word_mismatches=$(( word_mismatches + count ))
    word_lines+=("$stretch: $count of $total words differ from the combiner's")
done
# ------------------------------------------------------------ power
# A clock period in the file that differs from the SDC's means that the
# testbench and the constraints disagree, and the figures would not hold.
for stretch in "${stretches[@]}"; do
    FLOW_RESULTS=$results FLOW_REPORTS=$reports FLOW_STRETCH=$stretch \
    FLOW_LIB=$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib FLOW_SDC=$root/flow/constraint.sdc \
    FLOW_VCD=$activity/$stretch.vcd \
        openroad -exit -no_init -no_splash -threads "$threads" "$root/flow/power.tcl" \
        >> "$readout" 2>&1 || fail "the $stretch power readout failed, see build/flow/readout.log"
done
if grep -E 'differs from SDC clock period|has no vcd transitions' "$readout" >&2; then
    fail "the activity files do not match the clock, see build/flow/readout.log"
fi

antennas=$(figure antennas all)
registers=$(figure registers all)
setup_slow=$(figure setup slow)
setup_fast=$(figure setup fast)
hold_slow=$(figure hold slow)
hold_fast=$(figure hold fast)

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { if (a + 0 <= b + 0) print a, "slow"; else print b, "fast" }'
}
read -r setup_worst setup_corner < <(worst "$setup_slow" "$setup_fast")
read -r hold_worst hold_corner < <(worst "$hold_slow" "$hold_fast")

# The typical library is characterised at 1.80 V.
supply=1.8
power_convert=$(figure power convert)
power_cal=$(figure power cal)
annotated_convert=$(figure annotated convert)
annotated_cal=$(figure annotated cal)
cell_area=$(figure cell_area all)
die_area=$(figure die_area all)
percent() {
    awk -v fraction="$1" 'BEGIN { printf "%.1f", 100 * fraction }'
}
current() {
    awk -v power="$1" -v supply="$supply" 'BEGIN { printf "%.3f", power / supply }'
}

# ------------------------------------------------------------ figures
echo "$registers registers, routing DRC $drc_metric, antenna nets $antennas"
echo "worst setup at $setup_corner, worst hold at $hold_corner"
echo "route_violations = $(( drc_metric + antennas ))"
echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "SDF delays placed: $(( sdf_delays - sdf_misses )) of $sdf_delays in each run ($(figure sdf cells) cells, $(figure sdf dropped) wire delays to antenna diodes left out)"
echo "sdf_annotated_pct = $(percent "$(awk -v misses="$sdf_misses" -v all="$sdf_delays" 'BEGIN { print 1 - misses / all }')")"
echo "pins annotated from activity: $(percent "$annotated_convert")% converting, $(percent "$annotated_cal")% calibrating"
printf '%s\n' "${word_lines[@]}"
echo "word_mismatches = $word_mismatches"
echo "logic_current_convert_ua = $(current "$power_convert")"
echo "logic_current_cal_ua = $(current "$power_cal")"
echo "logic_power_convert_uw = $(printf '%.3f' "$power_convert")"
echo "logic_power_cal_uw = $(printf '%.3f' "$power_cal")"
echo "logic_cell_area_um2 = $(printf '%.0f' "$cell_area")"
echo "logic_die_area_um2 = $(printf '%.0f' "$die_area")"
seconds() {
    awk -v time="$1" 'BEGIN { split(time, part, "m"); sub("s", "", part[2]); printf "%.0f", part[1] * 60 + part[2] }'
}
# times must run in this shell, as a subshell would count only itself
times > "$work/times.log"
{ read -r _; read -r child_user child_sys; } < "$work/times.log"
echo "run time $(( $(date +%s) - start )) s, cpu $(seconds "$child_user") s user and $(seconds "$child_sys") s system"
