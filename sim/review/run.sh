#!/bin/sh
set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 RUN_FOLDER" >&2
    exit 2
fi

source_folder=$(cd "$(dirname "$0")" && pwd)
run_folder=$1
decks="flipflop_q_loop flipflop_inner_loop setup_pushout"

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

if [ -e "$run_folder" ] && [ -n "$(ls -A "$run_folder")" ]; then
    echo "$run_folder is not empty" >&2
    exit 1
fi

# ONE FOLDER PER DECK
for deck in $decks; do
    folder=$run_folder/$deck
    mkdir -p "$folder"
    cp "$source_folder/$deck.sp" "$source_folder/flipflop.inc" "$folder/"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$folder/"
    (cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) || echo "$deck: ngspice exited with an error" >&2
done

# FIGURES
ngspice -v 2>&1 | grep -o 'ngspice-[0-9.]*' | head -n 1
for deck in $decks; do
    echo "== $deck"
    grep -E '^(sweep |[a-z_0-9]+ = [^ ]+$)' "$run_folder/$deck/$deck.log" || echo "$deck: no figures found" >&2
    grep -E 'Error|failed|too small' "$run_folder/$deck/$deck.log" || true
done
