# Row template in nanometres, measured once from the kit's flop layouts by
# uptide/measure_template.py. Each value names the kit cell it came from.
# tests/test_template.py measures again and compares.

SOURCE_CELLS = ("sg13g2_dfrbpq_1", "sg13g2_sdfrbpq_1")

# ROW
HEIGHT = 3780  # CoreSite height, 9 tracks of 420
SITE = 480  # CoreSite width
TRACK_X = 420  # Metal2 pitch of the platform's make_tracks.tcl
TRACK_Y = 480  # Metal1 pitch of the platform's make_tracks.tcl

# RAILS (Metal1), sg13g2_dfrbpq_1
VSS_RAIL = (-220, 220)
VDD_RAIL = (3560, 4000)

# NWELL beyond the cell sides, sg13g2_dfrbpq_1 (sg13g2_sdfrbpq_1 agrees)
# Kit cells put N diffusion 310 nm under this edge, so a lower edge past the side breaks NW.d.
NWELL_Y = (1750, 4170)
NWELL_PAST = 240  # beyond each side of the cell

# PSD beyond the cell sides, sg13g2_dfrbpq_1 (sg13g2_sdfrbpq_1 agrees)
PSD_P_Y = (1760, 3600)
PSD_TIE_Y = (-180, 180)
PSD_PAST = 70

# TIE STRIPS (Activ under the rails), sg13g2_dfrbpq_1
VSS_TIE_Y = (-150, 150)
VDD_TIE_Y = (3630, 3930)
