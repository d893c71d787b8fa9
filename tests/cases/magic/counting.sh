#!/usr/bin/env bash
# Stand-in for magic: counts each start in $MAGIC_COUNT_FILE, then runs the real Magic.
echo start >> "$MAGIC_COUNT_FILE"
exec "$MAGIC_REAL" "$@"
