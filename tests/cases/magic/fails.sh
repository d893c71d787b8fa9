#!/usr/bin/env bash
# Stand-in for magic that fails at once, as a broken installation would.
echo "magic: cannot open display" >&2
exit 1
