#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# merge_fingers.sh   tests of the finger merge of an extraction
# ----------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
cases=tests/cases/merge_fingers
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

check() {
    if "$@"; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL: $name"; fi
}

# Known answer: three fingers (one with source and drain swapped) become one
# device with m=3 and mult=3 and the mean area on each node, the MIM pair
# m=2, and both resistors pass unchanged.
name="known answer"
check bash -c "tclsh scripts/merge_fingers.tcl $cases/fingers.spice $work/merged.spice && diff -u $cases/expected.spice $work/merged.spice"

# A missing input and a device with no source area must both fail.
name="missing input"
check bash -c "! tclsh scripts/merge_fingers.tcl $cases/none.spice $work/none.spice 2>/dev/null"
name="garbled device"
check bash -c "! tclsh scripts/merge_fingers.tcl $cases/garbled.spice $work/garbled.spice 2>/dev/null"

echo "merge_fingers: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
