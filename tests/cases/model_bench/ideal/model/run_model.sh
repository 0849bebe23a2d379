#!/bin/bash
# ideal converter: code = round(64 dC/c1), overflow from 63.5
set -euo pipefail
c1=$(awk '$1 == "c1" {print $2}' "$1")
[ -n "$c1" ] || { echo "no c1 in $1" >&2; exit 1; }
awk -v c1="$c1" 'NF == 2 {
  x = 64*$1/c1; code = int(x + 0.5); if (x < 0) code = 0
  ovf = 0; if (x >= 63.5) {ovf = 1; code = 63}
  printf "%s %s %d %d\n", $1, $2, code, ovf
}' "$2" > "$3"
