#!/usr/bin/env bash
# writes doc/crossings.md; each bench at each crossing runs on one thread, four at a time
set -uo pipefail
config=crossings/crossings.toml
benches=(tia_loop comp_tran drv_loop c0_loop kloop overtone)
corners=(ss_cold_typ_rc ff_hot_low ss_bcs_rc ff_wcs_rc ff_wcs_high tt_cold_low tt_cold_high ff_cold_low ss_cold_high)
# the whole-core rows where the loop gain is lowest, steady with its mismatch samples
core_benches=(pulling steady kloop)
core_corners=(ff_hot_high_bcs ff_hot_low_bcs)
# a start from rest where the c0 loop comes nearest unity
rest_corners=(ff_wcs_rc ff_wcs_high)
out=build/crossings
mkdir -p "$out"

# one line per run, each bench's runs together in the order of first mention
runs() {
  {
    for bench in "${benches[@]}"; do for corner in "${corners[@]}"; do echo "$bench $corner"; done; done
    for bench in "${core_benches[@]}"; do for corner in "${core_corners[@]}"; do echo "$bench $corner"; done; done
    for corner in "${rest_corners[@]}"; do echo "powerup $corner"; done
  } | awk '!($1 in seen) { seen[$1]; order[++n] = $1 } { lines[$1] = lines[$1] $0 "\n" } END { for (i = 1; i <= n; i++) printf "%s", lines[order[i]] }'
}

runs | xargs -P 4 -n 2 sh -c 'signoff sim '"$config"' "$0" --corner "$1" --out '"$out"'/"$0.$1" > '"$out"'/"$0.$1.log" 2>&1; echo $? > '"$out"'/"$0.$1.rc"'

{
  echo "# Crossings"
  echo
  echo "Written by \`make crossings\` (tools/crossings.sh) on $(date -u +%Y-%m-%d). Each block's shortest bench, and the whole-core overtone bench, ran once at each"
  echo "of the first nine crossings of crossings/crossings.toml, the pulling, steady and kloop benches at the last two, steady with ten fixed mismatch seeds,"
  echo "and the powerup bench, a start from rest, at the two crossings with fast devices and wcs passives, by the command shown, with the TIA and the"
  echo "comparator as their reduced extractions and the other blocks as schematics. Missed rows and failed runs are kept."
  echo
  echo "| corner | process | supply | temperature | resistors and capacitors |"
  echo "|---|---|---|---|---|"
  echo "| ss_cold_typ_rc | ss | 1.08 V | -40 C | typical |"
  echo "| ff_hot_low | ff | 1.08 V | 85 C | typical |"
  echo "| ss_bcs_rc | ss | 1.2 V | 27 C | bcs |"
  echo "| ff_wcs_rc | ff | 1.2 V | 27 C | wcs |"
  echo "| ff_wcs_high | ff | 1.32 V | 27 C | wcs, HBTs wcs |"
  echo "| tt_cold_low | tt | 1.08 V | -40 C | typical |"
  echo "| tt_cold_high | tt | 1.32 V | -40 C | typical |"
  echo "| ff_cold_low | ff | 1.08 V | -40 C | typical |"
  echo "| ss_cold_high | ss | 1.32 V | -40 C | typical |"
  echo "| ff_hot_high_bcs | ff | 1.32 V | 85 C | bcs, HBTs bcs |"
  echo "| ff_hot_low_bcs | ff | 1.08 V | 85 C | bcs, HBTs bcs |"
  previous=""
  runs | while read -r bench corner; do
    if [ "$bench" != "$previous" ]; then
      echo
      echo "## $bench"
      previous=$bench
    fi
    echo
    echo "\`signoff sim $config $bench --corner $corner --out $out/$bench.$corner\` (exit $(cat "$out/$bench.$corner.rc"))"
    echo
    echo '```'
    grep -E "^($bench $corner:|$bench $corner mismatch|row |SIGNOFF ERROR)" "$out/$bench.$corner.log" | sed 's/, /\n  /g'
    echo '```'
  done
} > doc/crossings.md
