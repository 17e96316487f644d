#!/usr/bin/env bash
# ==============================================================================
# gmid_cases.sh  Faulty tables derived from the small nfet table
# ==============================================================================
# Run from tests/cases after `make table-cases` has rewritten gmid_small/.
set -euo pipefail
source=gmid_small/nfet_01v8_lvt-tt.tsv

# wrong kit
sed 's/^# kit         sky130A$/# kit         nokit/' $source > gmid_kit_nokit.tsv

# letter O for a zero on line 25
awk 'NR==25{sub(/\t20\./, "\t2O.")}1' $source > gmid_garbled.tsv

# last four rows cut off
head -n -4 $source > gmid_truncated.tsv

# line 22 repeats line 21
awk 'NR==21{keep=$0} NR==22{$0=keep}1' $source > gmid_duplicate.tsv

# ten fields on line 30
awk 'BEGIN{FS=OFS="\t"} NR==30{NF=10}1' $source > gmid_short_row.tsv

# header only
head -18 $source > gmid_no_columns.tsv

# a vgs between grid values on line 40
awk 'BEGIN{FS=OFS="\t"} NR==40{$4="0.55"}1' $source > gmid_off_grid.tsv
