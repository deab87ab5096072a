#!/bin/sh
# Prints the pending list. Fails when an accuracy check stands on it, and when the listed
# misses and left-out parts differ from the ones this build found.
# Usage: pending_check.sh LIST MISSES...
list=${1:-signoff/pending}
[ $# -ge 2 ] || { echo "usage: pending_check.sh LIST MISSES..."; exit 1; }
shift
[ -f "$list" ] || { echo "pending list $list is missing"; exit 1; }
for found in "$@"; do
  [ -f "$found" ] || { echo "misses of this build, $found, are missing"; exit 1; }
done
rows() { grep -v '^[[:space:]]*\(#\|$\)' "$@"; }

echo "Pending rows ($list):"
rows "$list" | sed 's/^/  /'
echo "$(rows "$list" | wc -l) rows pending"
status=0

# accuracy gates: signoff's arcs, reference and goals, and our own verify rows
accuracy=$(rows "$list" | awk '{print $1}' | grep -E '^[^:]+:(arcs|reference|goals)(:|$)|^verify:|kit_median')
if [ -n "$accuracy" ]; then
  echo "an accuracy check stands on the pending list:"
  echo "$accuracy"
  status=1
fi

# listed misses against this build's
scratch=$(mktemp -d)
rows "$list" | awk '$1 ~ /^(miss|left_out):/ {print $1}' | sort -u > "$scratch/listed"
cat "$@" | grep -v '^[[:space:]]*\(#\|$\)' | awk '{print $1}' | sort -u > "$scratch/seen"
new=$(comm -13 "$scratch/listed" "$scratch/seen")
gone=$(comm -23 "$scratch/listed" "$scratch/seen")
rm -rf "$scratch"
if [ -n "$new" ]; then
  echo "misses found by this build but not listed:"
  echo "$new" | while read -r key; do cat "$@" | grep -F "$key "; done
  status=1
fi
if [ -n "$gone" ]; then
  echo "listed misses that this build no longer shows (remove the rows):"
  echo "$gone"
  status=1
fi
exit $status
