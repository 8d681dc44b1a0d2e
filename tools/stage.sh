#!/usr/bin/env bash
name=$1
count=$2
shift 2
start=$(date +%s)
"$@"
status=$?
echo "stage $name: $(( $(date +%s) - start )) s wall, $count, exit $status"
exit $status
