#!/bin/bash
# a model run that fails
echo "model: parameter file unreadable" >&2
exit 3
