#!/usr/bin/env bash
# ==============================================================================
# gmid_cases.sh  Faulty tables derived from the small nfet table
# ==============================================================================
# Run from tests/cases after `make table-cases` has rewritten gmid_small/. Rows are
# counted from the column line, so that a longer header moves every fault with it.
set -euo pipefail
source=gmid_small/nfet_01v8_lvt-tt.tsv
columns=$(grep -n '^temp_c' $source | cut -d: -f1)

# wrong kit
sed 's/^# kit         sky130A$/# kit         nokit/' $source > gmid_kit_nokit.tsv

# letter O for the first zero of gm_id in the sixth row
awk -v line=$((columns + 6)) 'BEGIN{FS=OFS="\t"} NR==line{sub(/0/, "O", $7)}1' $source > gmid_garbled.tsv

# last four rows cut off
head -n -4 $source > gmid_truncated.tsv

# the third row repeats the second
awk -v line=$((columns + 2)) 'NR==line{keep=$0} NR==line+1{$0=keep}1' $source > gmid_duplicate.tsv

# ten fields in the eleventh row
awk -v line=$((columns + 11)) 'BEGIN{FS=OFS="\t"} NR==line{NF=10}1' $source > gmid_short_row.tsv

# header only
head -n $((columns - 1)) $source > gmid_no_columns.tsv

# a vgs between grid values in the 21st row
awk -v line=$((columns + 21)) 'BEGIN{FS=OFS="\t"} NR==line{$4="0.55"}1' $source > gmid_off_grid.tsv
