* Goosteer circuit files, in the order the benches need them
.include $ROOT/circuits/lnta.sp
.include $ROOT/circuits/lnta_core.sp
.include $ROOT/circuits/lnta_bank.sp
.include $ROOT/circuits/lnta_gm_cell.sp
.include $ROOT/circuits/lnta_match.sp
.include $ROOT/circuits/lnta_follower.sp
.include $ROOT/circuits/lnta_bias.sp
.include $ROOT/circuits/lnta_cmfb.sp
