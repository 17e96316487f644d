.control
* offset_mc_deck_untitled.sp  Test case: deck whose first line is no title
set num_threads=1
set sample_count = 2
set first_seed = 1
echo "offset_mc done $sample_count"
.endc
