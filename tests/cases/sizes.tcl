# ==============================================================================
# sizes.tcl  Device sizes for the Magic cell scripts
# ==============================================================================
# Written by `cotilo size` from designs/kd1s_k8.toml. Edit the design file, not this one.

set comp_size(clock_n,w_um)            1.5
set comp_size(clock_n,l_um)            0.15
set comp_size(clock_n,fingers)         2
set comp_size(clock_p,w_um)            2
set comp_size(clock_p,l_um)            0.35
set comp_size(clock_p,fingers)         1
set comp_size(tail_p,w_um)             2
set comp_size(tail_p,l_um)             0.35
set comp_size(tail_p,fingers)          4
set comp_size(input_p,w_um)            4.5
set comp_size(input_p,l_um)            0.35
set comp_size(input_p,fingers)         8
set comp_size(reset_n,w_um)            1
set comp_size(reset_n,l_um)            0.15
set comp_size(reset_n,fingers)         1
set comp_size(switch_p,w_um)           2
set comp_size(switch_p,l_um)           0.35
set comp_size(switch_p,fingers)        5
set comp_size(latch_tail_n,w_um)       2
set comp_size(latch_tail_n,l_um)       0.15
set comp_size(latch_tail_n,fingers)    1
set comp_size(latch_n,w_um)            2
set comp_size(latch_n,l_um)            0.7
set comp_size(latch_n,fingers)         2
set comp_size(latch_p,w_um)            2
set comp_size(latch_p,l_um)            0.35
set comp_size(latch_p,fingers)         1
set comp_size(nand_n,w_um)             2
set comp_size(nand_n,l_um)             0.15
set comp_size(nand_n,fingers)          1
set comp_size(nand_p,w_um)             2
set comp_size(nand_p,l_um)             0.35
set comp_size(nand_p,fingers)          2
