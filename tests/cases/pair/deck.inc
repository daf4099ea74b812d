* pair case: an include with a d_cosim model
.model seq_dig d_cosim delay=1p simulation="ivlng" sim_args=["$ROOT/build/seq/papcal_seq_cosim.vvp"]
.end
