# Deck composition shared by bench/ngrun and bench/timba_bench. Sourced, not run.

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# Leaf blocks, as listed in the signoff configuration
leaf_cells="vco_tank coil cml_divider cml_to_cmos tspc_divider edge_buffer pfd phase_window cp loop_filter bias window_monitor output_buffer"

is_leaf() {
    local name
    for name in $leaf_cells; do
        [ "$1" = "$root/ip/$name.spice" ] && return 0
    done
    return 1
}

# compose DECK OUT MODE [PARAM=VALUE ...]
# MODE hand: kit libraries of $corner, .temp $temp, vdd $vdd, the deck's own includes.
# MODE signoff: $SIGNOFF_HEADER and $SIGNOFF_NETLIST stand for the kit and the leaf blocks.
compose() {
    local deck=$1 out=$2 mode=$3 dir line file resolved
    shift 3
    dir=$(cd "$(dirname "$deck")" && pwd)
    {
        head -n 1 "$deck"
        if [ "$mode" = signoff ]; then
            : "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
            [ -r "$SIGNOFF_HEADER" ] && [ -r "$SIGNOFF_NETLIST" ] || { echo "compose: header or netlist unreadable" >&2; return 1; }
            echo ".include \"$SIGNOFF_HEADER\""
            echo ".include \"$SIGNOFF_NETLIST\""
        else
            local models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
            echo ".lib $models/cornerMOSlv.lib mos_$corner"
            echo ".lib $models/cornerRES.lib res_$passives"
            echo ".lib $models/cornerCAP.lib cap_$passives"
            echo ".lib $models/cornerHBT.lib hbt_$passives"
            echo ".temp $temp"
        fi
        tail -n +2 "$deck" | while IFS= read -r line; do
            case "$line" in
                .lib*|.LIB*|.temp*|.TEMP*|.end|.END) continue ;;
                .include*|.inc*|.INCLUDE*|.INC*)
                    file=$(echo "$line" | awk '{print $2}' | tr -d "\"'")
                    file=${file//\$PDK_ROOT/$PDK_ROOT}
                    case "$file" in /*) resolved=$file ;; *) resolved=$(cd "$dir" && readlink -f "$file") ;; esac
                    [ -r "$resolved" ] || { echo "compose: $deck includes $file, which is missing" >&2; return 1; }
                    if [ "$mode" = signoff ] && is_leaf "$resolved"; then continue; fi
                    echo ".include \"$resolved\"" ;;
                *) echo "$line" ;;
            esac
        done
        # The corner's supply comes after the deck's own, because ngspice keeps the last definition
        if [ "$mode" = signoff ]; then
            echo ".param vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
        else
            echo ".param vdd=$vdd"
        fi
        for line in "$@"; do
            case "$line" in
                temp=*) echo ".temp ${line#temp=}" ;;
                *) echo ".param $line" ;;
            esac
        done

        # Supply and temperature as the simulator saw them
        echo ".csparam run_supply={vdd}"
        echo ".control"
        echo "echo \"run_supply_v = \$&run_supply\""
        echo "echo \"run_temp_c = \$temp\""
        echo ".endc"
        echo ".end"
    } > "$out"
}

# run_ngspice DECK LOG: one thread, the kit's OSDI models, in the deck's folder
run_ngspice() {
    local deck=$1 log=$2 init
    init=$(dirname "$deck")/spiceinit
    mkdir -p "$init"
    {
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        for file in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $file"; done
    } > "$init/.spiceinit"
    # Wall, user and system seconds, for the verification budget
    # ngspice's notes on stderr could land inside a line of the deck's own output, so they are
    # appended after it. Its progress ends in carriage returns, which become line ends, so that
    # the next line of output starts a line of its own.
    (cd "$(dirname "$deck")" && TIMEFORMAT='%R %U %S' && { time SPICE_USERINIT_DIR="$init" PDK=ihp-sg13g2 ngspice -b "$(basename "$deck")" > "$log.out" 2> "$log.err"; } 2> seconds.txt)
    local status=$?
    cat "$log.out" "$log.err" | tr '\r' '\n' > "$log"
    rm -f "$log.out" "$log.err"
    return $status
}

# Lines of an ngspice log that make its results worthless
check_log() {
    if grep -Eq '^(Error|ERROR|Fatal)|simulation\(s\) aborted|Timestep too small|Unable to open|Undefined parameter|no such vector' "$1"; then
        echo "ngspice failed, see $1:" >&2
        grep -E '^(Error|ERROR|Fatal)|aborted|Timestep too small|Unable to open|Undefined parameter|no such vector' "$1" | head -5 >&2
        return 1
    fi
}

# check_conditions LOG VDD TEMP: the run printed the supply and temperature it was meant to have
check_conditions() {
    local log=$1 supply temperature
    supply=$(sed -n -E 's/^run_supply_v = ([-+0-9.eE]+)$/\1/p' "$log" | tail -n 1)
    temperature=$(sed -n -E 's/^run_temp_c = ([-+0-9.eE]+)$/\1/p' "$log" | tail -n 1)
    [ -n "$supply" ] && [ -n "$temperature" ] || { echo "$log does not print its supply and temperature" >&2; return 1; }
    awk -v a="$supply" -v b="$2" -v c="$temperature" -v d="$3" 'BEGIN { exit !((a - b) ^ 2 < 1e-8 && (c - d) ^ 2 < 1e-4) }' || {
        echo "$log ran at $supply V and $temperature C, not $2 V and $3 C" >&2
        return 1
    }
}
