* amplifier and bench parts for the study decks
.include $ROOT/circuits/lna_stage1.sp
.include $ROOT/circuits/lna_driver.sp
.include $ROOT/circuits/lna_bias.sp
.include $ROOT/circuits/lna_trim.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
