# ==============================================================================
# run_deck.sh   One block deck through the sign-off header and netlist
# ==============================================================================

# ngspice can end with status 0 after an error in its control section, so a
# run also fails on any error line in its log. A failed gmin or source
# stepping is no error when the transient operating point after it succeeds.
deck_errors='^error|fatal|no such vector|transient op failed|aborted|too small'

# run_deck NAME FOLDER: model/blocks/NAME.sp run in FOLDER, log in FOLDER/NAME.log
run_deck() {
    local name=$1 folder=$2 root
    root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$root|" \
        "$root/model/blocks/$name.sp" > "$folder/$name.sp"
    if ! (cd "$folder" && ngspice -b "$name.sp" > "$name.log" 2>&1); then
        tail -n 20 "$folder/$name.log" >&2
        echo "ngspice failed on $name.sp, see $folder/$name.log" >&2
        exit 1
    fi
    if grep -E -i -q "$deck_errors" "$folder/$name.log"; then
        grep -E -i "$deck_errors" "$folder/$name.log" | head -5 >&2
        echo "errors in $folder/$name.log" >&2
        exit 1
    fi
}
