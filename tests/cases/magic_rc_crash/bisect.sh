#!/usr/bin/env bash
# bisect.sh RUNNAME [Tcl settings for bisect_draw.tcl ...]
# bisect.sh RUNNAME --array SOURCE.gds [edits for array_variant.py ...]
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
name=$1
shift
run=$root/build/bisect/$name
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc
magic_bin=$(command -v magic) || { echo "$name: magic is not on PATH" >&2; exit 2; }
command -v valgrind > /dev/null || { echo "$name: valgrind is not on PATH" >&2; exit 2; }
rm -rf "$run"
mkdir -p "$run"
cd "$run"

# DRAW
cp "$here/extract.tcl" extract.tcl
if [ "${1:-}" = "--array" ]; then
    source_gds=$(cd "$root" && readlink -f "$2")
    shift 2
    printf '%s\n' "$source_gds" "$@" > edits.txt
    "${PYTHON_EXE:-python3}" "$here/array_variant.py" "$source_gds" flat.gds "$@" > draw.log 2>&1
else
    printf '%s\n' "$@" > params.tcl
    cp "$here/bisect_draw.tcl" draw.tcl
    timeout 300 "$magic_bin" -dnull -noconsole -rcfile "$rcfile" draw.tcl > draw.log 2>&1
fi
if [ ! -s flat.gds ]; then
    echo "$name draw-failed"
    exit 1
fi

# EXTRACT
timeout 300 "$magic_bin" -dnull -noconsole -rcfile "$rcfile" extract.tcl > extract.log 2>&1
status=$?
resistors=0
[ -f out.spice ] && resistors=$(grep -c '^R' out.spice)

# SAME EXTRACTION UNDER MEMCHECK
# The magic wrapper script cannot run under valgrind, so the interpreter that it starts is run directly.
mkdir -p valgrind
cp flat.gds extract.tcl valgrind/
(cd valgrind && timeout 600 valgrind --error-limit=no --log-file=memcheck.log \
    "$(dirname "$(readlink -f "$magic_bin")")/../lib/magic/tcl/magicdnull" -dnull -noconsole -nowrapper \
    -rcfile "$rcfile" extract.tcl > extract.log 2>&1)
grep -q 'ERROR SUMMARY' valgrind/memcheck.log || { echo "$name memcheck-failed"; exit 1; }
bad=$(grep -A1 'Invalid read of size 8' valgrind/memcheck.log | grep -c ResFixUpConnections)

# nets on the device terminals show that every label reached its device
nets=$(grep '^device' flat.ext | grep -o '"[^"]*"' | tr -d '"' | sort -u | tr '\n' ',' | sed 's/,$//')

echo "$name exit=$status resistors=$resistors oob_reads=$bad nets=$nets"
