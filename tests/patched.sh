#!/bin/sh
# =============================================================================
# patched.sh            run a command on a patched copy of the project
# =============================================================================
# usage: tests/patched.sh PATCH FOLDER COMMAND...
# The tracked files go to FOLDER/tree, the patch is applied there, the views
# are rebuilt and COMMAND runs from that root.

set -eu
patch_file=$(realpath "$1")
folder=$2
shift 2

rm -rf "$folder"
mkdir -p "$folder/tree"
git ls-files -z | xargs -0 tar -cf - | tar -xf - -C "$folder/tree"
cd "$folder/tree"
patch -p1 --no-backup-if-mismatch < "$patch_file"
make --no-print-directory all layout > build.log 2>&1 || { cat build.log; exit 1; }
"$@"
