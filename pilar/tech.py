"""Design-rule values and the few values PILAR chooses itself, in one place.

Rule values are read from c4m-pdk-sky130's PDKMaster technology object. The kit rules that
PDKMaster does not model (npc, the legal licon.5c diffusion enclosure) are named here with their
rule number. Everything is in micrometres.
"""
from c4m.pdk.sky130 import tech as _tech

_P = _tech.primitives


def _enc(enclosure):
    """(min, max) of a PDKMaster Enclosure."""
    spec = enclosure.spec
    return (spec, spec) if isinstance(spec, (int, float)) else (min(spec), max(spec))


GRID = _tech.grid                                   # 0.005 manufacturing grid

# ---- rules from PDKMaster -------------------------------------------------------------
DIFF_W = _P["difftap"].min_width                    # 0.15
DIFF_S = _P["difftap"].min_space                    # 0.27
DIFF_IMPL_ENC = _enc(_P["difftap"].min_implant_enclosure[0])[0]   # 0.125 (nsdm/psdm of diff)
DIFF_WELL_ENC = _enc(_P["difftap"].min_well_enclosure[0])[0]      # 0.18 (nwell of pdiff/ntap)
NDIFF_WELL_S = _enc(_P["difftap"].min_substrate_enclosure)[0]     # 0.34 (nwell to ndiff)
POLY_W = _P["poly"].min_width                       # 0.15 = gate length
POLY_S = _P["poly"].min_space                       # 0.21
POLY_ENDCAP = _P["mosgate"].min_polyactive_extension  # 0.13
GATE_CONTACT_S = _P["mosgate"].min_contactgate_space  # 0.055
SD_MIN = _P["mosgate"].min_sd_width                 # 0.25
POLY_DIFF_S = 0.075                                 # Spacing(difftap,poly,0.075)
LICON = _P["licon"].width                           # 0.17
LICON_S = _P["licon"].min_space                     # 0.17
LICON_POLY_ENC = _enc(_P["licon"].min_bottom_enclosure[1])    # (0.05, 0.08)
LI_LICON_ENC = _enc(_P["licon"].min_top_enclosure[0])        # (0.0, 0.08)
POLYCONT_DIFF_S = 0.19                              # Spacing(licon,difftap,0.19)
POLYCONT_PSDM_S = 0.11                              # Spacing(inside(licon,poly),psdm,0.11)
LI_W = _P["li"].min_width                           # 0.17
LI_S = _P["li"].min_space                           # 0.17
MCON = _P["mcon"].width                             # 0.17
MCON_S = _P["mcon"].min_space                       # 0.19
M1_MCON_ENC = _enc(_P["mcon"].min_top_enclosure[0])          # (0.03, 0.06)
M1_W = _P["m1"].min_width                           # 0.14
M1_S = _P["m1"].min_space                           # 0.14
M1_AREA = _P["m1"].min_area                         # 0.083
VIA = _P["via"].width                               # 0.15
VIA_ENC = _enc(_P["via"].min_bottom_enclosure[0])  # (0.055, 0.085), same on met2
M2_W = _P["m2"].min_width                           # 0.14
VIA4 = _P["via4"].width                             # 0.8
M4_VIA4_ENC = _enc(_P["via4"].min_bottom_enclosure[0])[0]     # 0.19 (met4 around a via4)
IMPL_W = _P["nsdm"].min_width                       # 0.38
IMPL_S = _P["nsdm"].min_space                       # 0.38
NWELL_W = _P["nwm"].min_width                       # 0.84

# ---- kit rules PDKMaster lacks -----------------------------------------------------------
LICON_DIFF_ENC = (0.04, 0.06)   # licon.5a / licon.5c (PDKMaster's stock 0.12 is over-strict)
LICON_TAP_ENC = (0.0, 0.12)     # licon.7: tap encloses licon by 0.12 on one pair of sides
NPC_LICON_ENC = 0.10            # licon.15: npc encloses poly licon
NPC_W = 0.27                    # npc.1

# ---- values PILAR chooses ------------------------------------------------------------------
from pilar.cells import ROW_H, TRACK   # single row height (SITE pilar_row), placement grid
DBL_H = 2 * ROW_H       # double row height (SITE pilar_dbl)
RAIL_W = 0.48           # met1 power rail, centred on the cell edge
LI_RAIL_W = 0.17        # li1 rail under it, mcons every track
NWELL_Y0 = 1.305        # nwell bottom edge (row-local)
NWELL_OVER = 0.19       # nwell reaches past the VPWR edge so mirrored rows merge
IMPL_SPLIT_Y = 1.36     # nsdm below, psdm above (poly licons keep POLYCONT_PSDM_S below it)
NDIFF_Y0 = 0.235        # nmos diffusion bottom edge; poly endcaps then sit 0.21 apart across rows
PDIFF_Y1 = ROW_H - NDIFF_Y0   # pmos diffusion top edge
POLYCONT_Y0 = 1.075     # the row of poly contacts between the n and p diffusions
WN_MAX = POLYCONT_Y0 - POLYCONT_DIFF_S - NDIFF_Y0                 # 0.65
WP_MAX = PDIFF_Y1 - (NWELL_Y0 + DIFF_WELL_ENC)                     # 1.0
COL_PITCH = LICON + 2 * GATE_CONTACT_S + POLY_W                    # 0.43 contact-to-contact
DIFF_EDGE = DIFF_S / 2  # diffusion keeps half the spacing from a cell's left and right edges

# pmos and nmos device names (kit names; Magic extracts these)
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"

from pilar.layers import LAYERS  # noqa: E402,F401  (GDS layer/datatype of the kit)
