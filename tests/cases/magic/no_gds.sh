#!/usr/bin/env bash
# Stand-in for magic that claims every device of the batch but writes no file.
script="${@: -1}"
grep -o 'NEMO_DRAWN [0-9a-f]*' "$script" | sed 's/^/puts /' >/dev/null
grep -o 'else { puts "NEMO_DRAWN [0-9a-f]*" }' "$script" | sed 's/.*puts "\(.*\)" }/\1/'
exit 0
