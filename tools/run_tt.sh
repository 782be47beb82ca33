#!/usr/bin/env bash
# runs the whole oscillator at tt and prints its figures with each row's verdict;
# a missed row still exits 0, a bench that gave no figure does not
set -uo pipefail
config=signoff/figxtal.toml
status=0
for bench in osc steady; do
  output=$(signoff sim "$config" "$bench" --corner tt --samples 0 2>&1)
  echo "$output"
  if ! grep -q "^$bench tt: [a-z]" <<<"$output" || grep -Eq "not measured|ERROR|exited with" <<<"$output"; then
    echo "run: $bench gave no figures at tt" >&2
    status=1
  elif ! grep -Eq "^row .*, (met|missed) on the" <<<"$output"; then
    echo "run: no row of $bench was judged at tt" >&2
    status=1
  fi
done
exit $status
