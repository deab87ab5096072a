#!/bin/sh
# Prints the pending list and fails when an accuracy check stands on it.
list=${1:-signoff/pending}
[ -f "$list" ] || { echo "pending list $list is missing"; exit 1; }
echo "Pending rows ($list):"
grep -v '^[[:space:]]*\(#\|$\)' "$list" | sed 's/^/  /'
rows=$(grep -c -v '^[[:space:]]*\(#\|$\)' "$list")
echo "$rows rows pending"

# accuracy gates: signoff's arcs, reference and goals, and our own verify rows
accuracy=$(grep -v '^[[:space:]]*\(#\|$\)' "$list" | awk '{print $1}' \
  | grep -E '^[^:]+:(arcs|reference|goals)(:|$)|^verify:|kit_median' )
if [ -n "$accuracy" ]; then
  echo "an accuracy check stands on the pending list:"
  echo "$accuracy"
  exit 1
fi
