#!/bin/sh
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
