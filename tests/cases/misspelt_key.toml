[elv_einvn_1]
neighbour = "sg13g2_einvn_2"
function = { Z = "!A" }
three_sate = { Z = "TE_B" }
