"""The slice frame on the kit's CoreSite, in integer nanometres."""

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

# metal1 tracks: pitch 420 at offset 0, wires only on the inner six
M1_TRACKS = tuple(TRACK_PITCH_Y * k for k in range(2, 8))

# metal2 tracks: pitch 480 at offset 0, pins on inner tracks only
M2_PITCH = SITE_WIDTH
PIN_WIDTH = 200
PIN_MIN_HEIGHT = 840

# slices
SLICE_PITCH_TRACKS = 8
TIE_DISTANCE = 18000
TAPLESS_WIDTH = 32000

# keep-out from a side edge, half the space rule so that any two cells abut
EDGE_ACTIV = -(-rule("act_space") // 2 // 5) * 5
EDGE_POLY = -(-rule("poly_space") // 2 // 5) * 5
EDGE_METAL1 = -(-rule("m1_space") // 2 // 5) * 5

# device widths of the _1 output stage, the widest that the channel allows
NMOS_WIDTH_MAX = 740
PMOS_WIDTH_MAX = 1120

# channel levels: metal1 wire heights, and the y of the metal2 levels
WIRE_HEIGHT = rule("m1_width")
PAD_HEIGHT = rule("via1_size") + 2 * rule("via1_m1_enclosure")
STRIP_HALF_WIDTH = rule("via1_size") // 2 + rule("via1_m1_endcap")
M2_LOW = NMOS_BOTTOM + rule("cont_active_enclosure") + rule("cont_size") // 2
M2_HIGH = PMOS_TOP - rule("cont_active_enclosure") - rule("cont_size") // 2


def contact_rows(width):
    pitch = rule("cont_size") + rule("cont_space")
    return (width - 2 * rule("cont_active_enclosure") + rule("cont_space")) // pitch


def strip_top(width):
    """Top of the metal1 over the Cont of an NMOS source or drain; the strip is
    wide enough for the Cont endcap on its sides, so its top is the Cont's."""
    pitch = rule("cont_size") + rule("cont_space")
    return NMOS_BOTTOM + rule("cont_active_enclosure") + (contact_rows(width) - 1) * pitch + rule("cont_size")


def channel():
    """Y of the three metal1 levels between the NMOS and PMOS strips.

    The lowest level lies at M1.b above the tallest NMOS strip, and each next
    one at M1.b above the last, so the slice has metal1 gaps of exactly M1.b.
    The middle level carries the gate contacts and Via1, so it is as tall as
    a Via1 pad.
    """
    space = rule("m1_space")
    low = strip_top(NMOS_WIDTH_MAX) + space + WIRE_HEIGHT // 2
    middle = low + WIRE_HEIGHT // 2 + space + PAD_HEIGHT // 2
    high = middle + PAD_HEIGHT // 2 + space + WIRE_HEIGHT // 2
    return low, middle, high


def level_height(level):
    return PAD_HEIGHT if level == 1 else WIRE_HEIGHT


def cell_width(sites):
    return sites * SITE_WIDTH


def inner_tracks(sites):
    return [M2_PITCH * k for k in range(1, sites)]


def sites_for(width):
    return -(-width // SITE_WIDTH)
