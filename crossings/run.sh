#!/bin/sh
# euryldo's short benches at the corner crossings, one simulation at a time
set -u
cd "$(dirname "$0")/.."

config=crossings/euryldo_crossings.toml
out=build/crossings
corners="ss_cold_low ff_hot_1v7 ff_hot_high"
benches="ea_gm buf_zgate fda_igate function stability"
table=$out/table.md

signoff validate $config || exit 2
mkdir -p $out

# Runs
for bench in $benches; do
    for corner in $corners; do
        start=$(date +%s)
        rm -rf $out/$bench.$corner
        signoff sim $config $bench --corner $corner --out $out/$bench.$corner -j 1 \
            > $out/$bench.$corner.log 2>&1
        echo "$bench $corner: $(( $(date +%s) - start )) s"
    done
done

# Table, one line a bench
# Each bench holds exactly one row, so its table.md has one line of figures.
# Anything else (no table, a crash, no figure) is written as such and fails the script.
status=0
{
    printf '| Bench | Netlist | Limit |'
    for corner in $corners; do printf ' %s |' $corner; done
    printf '\n|---|---|---|'
    for corner in $corners; do printf -- '---|'; done
    printf '\n'
    for bench in $benches; do
        limit=""
        netlist=""
        cells=""
        for corner in $corners; do
            log=$out/$bench.$corner.log
            file=$out/$bench.$corner/spec/table.md
            line=$(grep -v -e '^| Row |' -e '^|---' "$file" 2>/dev/null)
            if [ -z "$line" ] || [ "$(printf '%s\n' "$line" | wc -l)" -ne 1 ]; then
                cells="$cells no result, see $bench.$corner.log |"
                status=1
                continue
            fi

            # the drawn blocks must be simulated from their layouts
            if grep -q '^Not a sign-off\. Schematic of .*euryldo_\(ea\|buf\|fda\)\>' $log; then
                netlist="a drawn block as schematic"
                status=1
            elif [ -z "$netlist" ]; then
                if grep -q '^Not a sign-off\. Schematic of ' $log; then
                    netlist="core extracted"
                else
                    netlist="extracted"
                fi
            fi

            limit=$(printf '%s\n' "$line" | awk -F' [|] ' '{print $2}')
            cell=$(printf '%s\n' "$line" | awk -F' [|] ' '{
                where = $5; sub(/^[^ ]+ ?/, "", where)
                verdict = $8; sub(/ *[|]$/, "", verdict)
                printf "%s %s%s, %s", $3, $4, (where == "" ? "" : " at " where), verdict }')
            case "$cell" in
                *", met"*) ;;
                *) status=1 ;;
            esac
            cells="$cells $cell |"
        done
        printf '| %s | %s | %s |%s\n' $bench "${netlist:-unknown}" "${limit:-unknown}" "$cells"
    done
} > $table

cat $table
exit $status
