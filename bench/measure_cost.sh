#!/usr/bin/env bash
# Measurement cost benchmark on oai21_a
set -euo pipefail

cd "$(dirname "$0")/.."
nesa=${NESA:-build/nesa}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
measures=(cell_rise rise_transition cell_fall fall_transition)

tmp=""
trap '[ -z "$tmp" ] || rm -rf "$tmp"' EXIT

usage() {
  echo "usage: bench/measure_cost.sh nesa JOBS | batch lib|files | all" >&2
  exit 2
}

fail() {
  echo "measure_cost: $*" >&2
  exit 1
}

run_nesa() {
  local jobs=$1
  tmp=$(mktemp -d)

  # measure with an empty cache beside --out
  echo "measure_cost: nesa measure oai21_a at tt on $jobs workers in $tmp"
  "$nesa" measure cells/oai21_a.spice --corner tt --jobs "$jobs" --out "$tmp/meas"
  echo "measure_cost: nesa measure done"
}

run_batch() {
  local models=$1 deck name log start seconds line value
  tmp=$(mktemp -d)
  python3 bench/point_decks.py "$models" "$tmp"

  # ngspice reads the kit's .spiceinit from the working folder
  cd "$tmp"
  for deck in *.sp; do
    name=${deck%.sp}
    log=$name.log
    start=$EPOCHREALTIME
    if ! ngspice -b "$deck" >"$log" 2>&1 || grep -qi 'error' "$log"; then
      tail -n 20 "$log" >&2
      fail "$name: ngspice failed"
    fi
    seconds=$(echo "$start $EPOCHREALTIME" | awk '{printf "%.3f", $2 - $1}')

    # take every measure in ns
    line="$name ($seconds s):"
    for measure in "${measures[@]}"; do
      value=$(awk -v name="$measure" '$1 == name && $2 == "=" && $3 ~ /^[-+0-9.eE]+$/ {printf "%.5f", $3 * 1e9}' "$log")
      if [ -z "$value" ]; then
        grep -i "$measure" "$log" >&2 || true
        fail "$name: no $measure"
      fi
      line="$line $measure $value"
    done
    echo "measure_cost: $line ns"
  done
  cd - >/dev/null
}

run_all() {
  local times work
  times=$(mktemp -d)
  tmp=$times

  # time each kind of work as one process
  for work in "nesa 1" "nesa 2" "batch lib" "batch files"; do
    echo "measure_cost: timing $work"
    /usr/bin/time -f "%e s wall %U s user" -o "$times/${work// /_}" bench/measure_cost.sh $work
  done

  echo "measure_cost: oai21_a at tt"
  for work in "nesa 1" "nesa 2" "batch lib" "batch files"; do
    printf '  %-12s %s\n' "$work" "$(cat "$times/${work// /_}")"
  done
}

case "${1:-}" in
  nesa)
    [ $# -eq 2 ] || usage
    run_nesa "$2"
    ;;
  batch)
    [ $# -eq 2 ] && { [ "$2" = lib ] || [ "$2" = files ]; } || usage
    run_batch "$2"
    ;;
  all)
    [ $# -eq 1 ] || usage
    run_all
    ;;
  *)
    usage
    ;;
esac
