# Columns in placement order, each a (P device, N device) pair; None leaves the row
# empty under that column. In each latch the P row runs input, transmission gate,
# feedback data gate and feedback clock gate, and the N row the same devices in the
# opposite order, so every column carries one gate signal on one poly line.
# The mux stands at the left end with its hold side outward, which leaves the D and
# DE pins room side by side next to the clock stage.
GROUPS = [
    [(None, "MN_MUXH"), ("MP_MUXH", "MN_MUXD"), ("MP_MUXD", None), ("MP_DN", "MN_DN"), ("MP_DEB", "MN_DEB")],
    [("MP_CLKN", "MN_CLKN"), ("MP_CLKP", "MN_CLKP")],
    [("MP_D", "MN_D"), ("MP_MTG", "MN_MFC"), ("MP_MFD", "MN_MFD"), ("MP_MFC", "MN_MTG")],
    [("MP_MN", "MN_MN"), ("MP_STG", "MN_SFC"), ("MP_SFD", "MN_SFD"), ("MP_SFC", "MN_STG"), ("MP_SN", "MN_SN")],
    [("MP_B1", "MN_B1"), ("MP_Q", "MN_Q")],
]
REORDER = False

# Nets routed first, in this order; the search picks the rest by fewest routes
NET_ORDER = ["CLK"]

# Channel tracks by index from the N row. b1 crosses both latches on the top track,
# which takes no pad, and drops to the next track only at the output stage. The
# latch nodes m and s reach their inverters from the bottom track, whose Via1
# landings sit over the uncontacted feedback nodes, and so leave m_n its track.
TRACKS = {
    "b1": [5, 4],
    "clkp": [2, 3, 4],
    "clkn": [2, 3, 4],
    "m_n": [1],
    "m": [0, 2, 3],
    "s": [0, 2, 3],
}

# clkn and clkp join their rows through Metal2 on either side of the CLK pin
PINS_BESIDE_METAL2 = ["CLK"]

# Widest devices, in um, that the channel still routes beside the others at their sizes;
# found by drawing the cell with the generator (doc/output_stage.md)
WIDEST = {"MP_CLKN": 0.96, "MP_CLKP": 0.96, "MP_MN": 1.0}
