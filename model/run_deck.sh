# ==============================================================================
# run_deck.sh   One block deck through the sign-off header and netlist
# ==============================================================================

# ngspice can end with status 0 after an error in its control section, so a
# run also fails on any error line in its log. A failed gmin or source
# stepping is no error when the transient operating point after it succeeds.
deck_errors='^error|fatal|no such vector|transient op failed|aborted|too small'

# run_deck NAME FOLDER [CODE] runs model/blocks/NAME.sp in FOLDER and logs it
# in FOLDER/NAME.log. A gain code fills @CODE@ and names both NAME_CODE.
run_deck() {
    local name=$1 folder=$2 code=${3:-} root run
    root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
    run=$name${code:+_$code}
    if grep -q '@CODE@' "$root/model/blocks/$name.sp"; then
        [[ $code =~ ^[0-9]+$ ]] || { echo "run_deck: $name.sp needs a gain code" >&2; exit 1; }
    elif [[ -n $code ]]; then
        echo "run_deck: $name.sp takes no gain code" >&2
        exit 1
    fi
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$root|" \
        -e "s|@CODE@|$code|g" "$root/model/blocks/$name.sp" > "$folder/$run.sp"
    if ! (cd "$folder" && ngspice -b "$run.sp" > "$run.log" 2>&1); then
        tail -n 20 "$folder/$run.log" >&2
        echo "ngspice failed on $run.sp, see $folder/$run.log" >&2
        exit 1
    fi
    if grep -E -i -q "$deck_errors" "$folder/$run.log"; then
        grep -E -i "$deck_errors" "$folder/$run.log" | head -5 >&2
        echo "errors in $folder/$run.log" >&2
        exit 1
    fi
}
