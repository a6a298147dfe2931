#!/bin/sh
# Long records of the real-number model, by hand and not in CI (SIM=icarus to run Icarus)
set -u

# Parameter sets, read before leaving the caller's folder
sets=default
fitted_args=""
if [ $# -gt 0 ]; then
    fitted_args=$(cat "$1") || { echo "cannot read parameter file $1"; exit 2; }
    fitted=$(basename "$1" .plusargs)
    [ "$fitted" != default ] || { echo "a parameter file may not be named default"; exit 2; }
    sets="default $fitted"
fi

cd "$(dirname "$0")/.."
out=build/records
sim=${SIM:-verilator}
sources="model/euryldo.sv model/euryldo_tb.sv"
status=0

# Build
mkdir -p $out
case $sim in
    icarus)
        iverilog -g2012 -o $out/euryldo_tb.vvp $sources || exit 1
        runner="vvp -n $out/euryldo_tb.vvp"
        ;;
    verilator)
        verilator --binary --timing -Wno-fatal --top-module euryldo_tb -Mdir $out/verilator \
            $sources > $out/verilator.log 2>&1 || { tail -20 $out/verilator.log; exit 1; }
        runner=$out/verilator/Veuryldo_tb
        ;;
    *)
        echo "SIM must be icarus or verilator"
        exit 2
        ;;
esac

# One run of a record, appending its figures to the record's summary.
# A run that fails, or lacks a figure or gives one that is not a plain number, fails the script.
run() {
    folder=$1 record=$2 log=$3 names=$4
    shift 4
    start=$(date +%s)
    $runner +record=$record "$@" > $log 2>&1
    code=$?
    echo "$folder $record: $(( $(date +%s) - start )) s"
    if [ $code -ne 0 ] || ! grep -qx PASS $log; then
        echo "$record failed, see $log"
        status=1
        return
    fi
    for name in $names; do
        line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?\$" $log)
        if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
            echo "$record: no single plain figure $name in $log"
            status=1
            continue
        fi
        echo "$line" >> $folder/$record.txt
    done
}

# Records
for set in $sets; do
    folder=$out/$set
    rm -rf $folder
    mkdir -p $folder
    params=""
    [ $set = default ] || params=$fitted_args

    run $folder load_pattern $folder/load_pattern.log \
        "load_steps undershoot_mv overshoot_mv settled_error_mv" $params

    names=""
    for load in 0ma 20ma; do
        names="$names line_regulation_${load}_mv_per_v vout_lowest_${load}_v vout_highest_${load}_v"
    done
    run $folder line_sweep $folder/line_sweep.log "$names" $params

    # +c_load goes ahead of the parameter file, because the first match of a plusarg wins
    for picofarads in 50 100 150 200; do
        run $folder load_cap $folder/load_cap_${picofarads}pf.log \
            "undershoot_${picofarads}pf_mv overshoot_${picofarads}pf_mv" \
            +c_load=${picofarads}e-12 $params
    done
done

for set in $sets; do
    for summary in $out/$set/*.txt; do
        [ -f $summary ] || continue
        echo "== $summary"
        cat $summary
    done
done
exit $status
