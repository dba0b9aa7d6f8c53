* amplifier and bench parts for the study decks
.include $ROOT/build/wired/lna_stage1.sp
.include $ROOT/build/wired/lna_driver.sp
.include $ROOT/build/wired/lna_bias.sp
.include $ROOT/build/wired/lna_trim.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
