#!/usr/bin/env bash
set -euo pipefail

name=$1
log=$2

[[ -f $log ]] || { echo "seqflow: no log $log" >&2; exit 1; }
found=$(grep -E "^$name = " "$log" || true)
if [[ -z $found ]]; then
    echo "seqflow: no $name in $log" >&2
    exit 1
fi
if [[ $(wc -l <<<"$found") -ne 1 ]]; then
    echo "seqflow: $name is printed more than once in $log" >&2
    exit 1
fi
if ! [[ $found =~ ^$name\ =\ -?[0-9]+(\.[0-9]+)?$ ]]; then
    echo "seqflow: $name is not a number in $log: $found" >&2
    exit 1
fi
echo "$found"
