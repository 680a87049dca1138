# Columns in placement order, each a (P device, N device) pair; None leaves the row
# empty under that column. The P and N rows of the mux and of both latches are
# staggered so that every column carries one gate signal: the clock columns pair
# the P device of one transmission gate with the N device of the other, and the
# remaining devices stand alone. No poly line is then cut in the channel.
# The mux sits at the left end, so the clock trunks do not pass its pins, and the
# output stage at the right end.
GROUPS = [
    [("MP_DEB", "MN_DEB"), ("MP_DN", "MN_DN"), ("MP_MUXD", None), ("MP_MUXH", "MN_MUXD"), (None, "MN_MUXH")],
    [("MP_CLKN", "MN_CLKN"), ("MP_CLKP", "MN_CLKP")],
    [("MP_D", "MN_D"), ("MP_MFD", None), ("MP_MFC", "MN_MTG"), ("MP_MTG", "MN_MFC"), (None, "MN_MFD")],
    [("MP_MN", "MN_MN"), (None, "MN_SFD"), ("MP_STG", "MN_SFC"), ("MP_SFC", "MN_STG"), ("MP_SFD", None),
     ("MP_SN", "MN_SN")],
    [("MP_B1", "MN_B1"), ("MP_Q", "MN_Q")],
]
REORDER = False

# Nets routed first, in this order; the search picks the rest by fewest routes
NET_ORDER = ["CLK"]

# clkn and clkp join their rows through Metal2 on either side of the CLK pin
PINS_BESIDE_METAL2 = ["CLK"]
