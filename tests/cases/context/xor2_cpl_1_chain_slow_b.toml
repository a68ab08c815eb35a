cell = "xor2_cpl_1"
corner = "slow"
arrangement = "chain"
pair = "B"
