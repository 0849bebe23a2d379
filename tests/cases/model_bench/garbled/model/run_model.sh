#!/bin/bash
# a model run that writes a garbled result
awk 'NF == 2 {printf "%s %s code? 0\n", $1, $2}' "$2" > "$3"
