from .rules import value as rule

SITE_NAME = "CoreSite"
SITE_WIDTH = 480
TRACK_PITCH_Y = 420
ROW_TRACKS = 9
ROW_HEIGHT = ROW_TRACKS * TRACK_PITCH_Y

# rails
RAIL_WIDTH = 440
VSS_Y = 0
VDD_Y = ROW_HEIGHT

# wells and implant
NWELL_BOTTOM = 1750
NWELL_TOP = 4170
NWELL_OVERHANG = 240
PSD_BOTTOM = 1760
PSD_TOP = 3600
PSD_OVERHANG = 70

# device regions
NMOS_BOTTOM = 480
NMOS_TOP = 1440
PMOS_BOTTOM = 2060
PMOS_TOP = 3300
POLY_LOW = 300
POLY_HIGH = 3480

# ties under the rails, on the kit's contact grid
TIE_HALF_HEIGHT = 150
PSD_TIE_COVER = TIE_HALF_HEIGHT + rule("psd_pactiv_enclosure_pwell")
TIE_CONT_OFFSET = 160
TIE_CONT_PITCH = SITE_WIDTH

# metal2 tracks: pitch 480 at offset 0, pins on inner tracks only
M2_PITCH = SITE_WIDTH
PIN_WIDTH = 200
PIN_MIN_HEIGHT = 840

# The block's power grid drops a via stack onto each rail under every TopMetal1 stripe, and its Metal2 pad
# covers the rail's width, so every Metal2 shape of a cell keeps M2.b from such a pad wherever it is placed.
METAL2_BAND_LOW = 430
METAL2_BAND_HIGH = 3350

# slices
SLICE_PITCH_TRACKS = 8
TIE_DISTANCE = 18000
TAPLESS_WIDTH = 32000

# keep-out from a side edge, half the space rule so that any two cells abut
EDGE_ACTIV = -(-rule("act_space") // 2 // 5) * 5
EDGE_POLY = -(-rule("poly_space") // 2 // 5) * 5
EDGE_METAL1 = -(-rule("m1_space") // 2 // 5) * 5

# widest single devices, the whole of each region; wider drive uses fingers
NMOS_WIDTH_MAX = NMOS_TOP - NMOS_BOTTOM
PMOS_WIDTH_MAX = PMOS_TOP - PMOS_BOTTOM

# slice metal1: a grid of its own at M1.a + M1.b, through the one gate-pad track that Cnt.e allows at full width
M1_PITCH = rule("m1_width") + rule("m1_space")
PAD_Y = NMOS_TOP + rule("poly_cont_active_space") + rule("cont_size") // 2
TRACKS_BELOW_PAD = 3
TRACKS_ABOVE_PAD = 4
SLICE_TRACKS = tuple(PAD_Y + M1_PITCH * k for k in range(-TRACKS_BELOW_PAD, TRACKS_ABOVE_PAD + 1))

# horizontal metal2, only where the count of passing nets asks for it
M2_LEVELS = (SLICE_TRACKS[1], SLICE_TRACKS[-2])


def cell_width(sites):
    return sites * SITE_WIDTH


def inner_tracks(sites):
    return [M2_PITCH * k for k in range(1, sites)]


def sites_for(width):
    return -(-width // SITE_WIDTH)


def constants():
    return {name: value for name, value in globals().items() if name.isupper() and isinstance(value, int)}


def check(values=None):
    """Every rule that the frame must keep, as (limit name, margin in nm); a
    negative margin is a broken rule. values may move any constant."""
    v = constants()
    v.update(values or {})
    half_cont = rule("cont_size") // 2
    half_wire = rule("m1_width") // 2
    half_via = rule("via1_size") // 2
    lowest = v["PAD_Y"] - v["TRACKS_BELOW_PAD"] * v["M1_PITCH"]
    highest = v["PAD_Y"] + v["TRACKS_ABOVE_PAD"] * v["M1_PITCH"]
    tie_low = v["VSS_Y"] + v["TIE_HALF_HEIGHT"]
    tie_high = v["VDD_Y"] - v["TIE_HALF_HEIGHT"]
    nmos_top = v["NMOS_BOTTOM"] + v["NMOS_WIDTH_MAX"]
    pmos_bottom = v["PMOS_TOP"] - v["PMOS_WIDTH_MAX"]
    rail = v["RAIL_WIDTH"] // 2
    return [
        ("row height, 9 tracks", 0 if v["ROW_HEIGHT"] == v["ROW_TRACKS"] * v["TRACK_PITCH_Y"] else -1),
        ("NW.c pmos in nwell", v["PMOS_BOTTOM"] - v["NWELL_BOTTOM"] - rule("nwell_pmos_enclosure")),
        ("NW.d nmos to nwell", v["NWELL_BOTTOM"] - v["NMOS_TOP"] - rule("nwell_nmos_space")),
        ("NW.e nwell over the VDD tie", v["NWELL_TOP"] - (v["VDD_Y"] + v["TIE_HALF_HEIGHT"])
         - rule("nwell_tie_enclosure")),
        ("NW.e nwell beyond the side edge", v["NWELL_OVERHANG"] - rule("nwell_tie_enclosure")),
        ("pSD.i psd below the pmos", v["PMOS_BOTTOM"] - v["PSD_BOTTOM"] - rule("psd_pgate_enclosure")),
        ("pSD.i psd above the pmos", v["PSD_TOP"] - v["PMOS_TOP"] - rule("psd_pgate_enclosure")),
        ("pSD.d1 psd to the VDD tie", tie_high - v["PSD_TOP"] - rule("psd_nactiv_nwell_space")),
        ("pSD.j psd to the nmos", v["PSD_BOTTOM"] - v["NMOS_TOP"] - rule("psd_ngate_space")),
        ("pSD.j VSS tie psd to the nmos", v["NMOS_BOTTOM"] - v["PSD_TIE_COVER"] - rule("psd_ngate_space")),
        ("pSD.c1 psd over the VSS tie", v["PSD_TIE_COVER"] - v["TIE_HALF_HEIGHT"]
         - rule("psd_pactiv_enclosure_pwell")),
        ("Gat.c poly below the nmos", v["NMOS_BOTTOM"] - v["POLY_LOW"] - rule("poly_endcap")),
        ("Gat.c poly above the pmos", v["POLY_HIGH"] - v["PMOS_TOP"] - rule("poly_endcap")),
        ("Gat.d poly to the VSS tie", v["POLY_LOW"] - tie_low - rule("poly_active_space")),
        ("Gat.d poly to the VDD tie", tie_high - v["POLY_HIGH"] - rule("poly_active_space")),
        ("Cnt.c tie contact in its activ", v["TIE_HALF_HEIGHT"] - rule("cont_size") // 2
         - rule("cont_active_enclosure")),
        ("nmos within its region", v["NMOS_TOP"] - nmos_top),
        ("pmos within its region", pmos_bottom - v["PMOS_BOTTOM"]),
        ("M1.b slice track pitch", v["M1_PITCH"] - rule("m1_width") - rule("m1_space")),
        ("Cnt.b contact sites at the track pitch", v["M1_PITCH"] - rule("cont_size") - rule("cont_space")),
        ("Cnt.c lowest slice track in the NMOS region", lowest - half_cont - v["NMOS_BOTTOM"]
         - rule("cont_active_enclosure")),
        ("Cnt.c highest slice track in the PMOS region", v["PMOS_TOP"] - rule("cont_active_enclosure")
         - (highest + half_cont)),
        ("Cnt.e gate pad above the nmos region", v["PAD_Y"] - half_cont - v["NMOS_TOP"]
         - rule("poly_cont_active_space")),
        ("Cnt.e gate pad below the pmos region", v["PMOS_BOTTOM"] - (v["PAD_Y"] + half_cont)
         - rule("poly_cont_active_space")),
        ("M1.e lowest slice track off the VSS rail", lowest - half_wire - (v["VSS_Y"] + rail) - rule("m1_wide_space")),
        ("M1.e highest slice track off the VDD rail", v["VDD_Y"] - rail - (highest + half_wire)
         - rule("m1_wide_space")),
        ("M2.a pin width", v["PIN_WIDTH"] - rule("m2_width")),
        ("M2.d pin area", v["PIN_WIDTH"] * v["PIN_MIN_HEIGHT"] - rule("m2_area")),
        ("M2.b metal2 band off the VSS power pad", v["METAL2_BAND_LOW"] - (v["VSS_Y"] + rail) - rule("m2_space")),
        ("M2.b metal2 band off the VDD power pad", v["VDD_Y"] - rail - rule("m2_space") - v["METAL2_BAND_HIGH"]),
        ("a pin fits in the metal2 band", v["METAL2_BAND_HIGH"] - v["METAL2_BAND_LOW"] - v["PIN_MIN_HEIGHT"]),
        ("M2.c1 via1 on the lowest slice track in the metal2 band", lowest - half_via - rule("m2_via1_endcap")
         - v["METAL2_BAND_LOW"]),
        ("M2.c1 via1 on the highest slice track in the metal2 band", v["METAL2_BAND_HIGH"]
         - (highest + half_via + rule("m2_via1_endcap"))),
        ("Act.b activ off the side edge", 2 * v["EDGE_ACTIV"] - rule("act_space")),
        ("Gat.b poly off the side edge", 2 * v["EDGE_POLY"] - rule("poly_space")),
        ("M1.b metal1 off the side edge", 2 * v["EDGE_METAL1"] - rule("m1_space")),
        ("LU.a tie distance", rule("nwell_tie_distance") - v["TIE_DISTANCE"]),
        ("LU.b tie distance", rule("substrate_tie_distance") - v["TIE_DISTANCE"]),
        ("tapless slice within the tie distance", v["TIE_DISTANCE"] - v["TAPLESS_WIDTH"] // 2),
    ]

