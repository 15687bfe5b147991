#!/bin/sh
# One run of `make crossings`: crossings/run.sh NAME BENCH...
# Runs the benches at the corner NAME of crossings/crossings.toml, one core, into
# build/crossings/NAME (emptied first by signoff); its output goes to build/crossings/logs/NAME.log
# and its exit status to build/crossings/logs/NAME.rc, which crossings/table.py reads.
name=$1
shift
mkdir -p build/crossings/logs
rm -f "build/crossings/logs/$name.rc"
signoff sim crossings/crossings.toml "$@" --corner "$name" -j 1 --out "build/crossings/$name" \
  > "build/crossings/logs/$name.log" 2>&1
rc=$?
echo "$rc" > "build/crossings/logs/$name.rc"
echo "== $name ($*): exit $rc"
exit 0
