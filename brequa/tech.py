# ==============================================================================
# tech.py
# SKY130 layers, the 5 nm grid and rule values
# ==============================================================================
from decimal import Decimal, InvalidOperation

GRID_NM = 5
GRID_UM = Decimal("0.005")


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

def to_grid(value_um, name="value"):
    """Microns to a grid count. A value off the 5 nm grid is refused, never rounded: a
    device size that moved by a grid step is another device."""
    try:
        d = Decimal(str(value_um))
    except (InvalidOperation, ValueError):
        raise ValueError(f"{name} = {value_um!r} is not a number of microns") from None
    if not d.is_finite():
        raise ValueError(f"{name} = {value_um!r} is not a finite number of microns")
    q = d / GRID_UM
    if q != q.to_integral_value():
        raise ValueError(f"{name} = {value_um} um is off the 5 nm grid (x.1b)")
    return int(q)


def to_um(n):
    return round(n * GRID_NM / 1000.0, 6)


def um(value_um):
    return to_grid(value_um, "rule")


def snap_up(n_nm):
    return -(-int(n_nm) // GRID_NM)


def snap_down(n_nm):
    return int(n_nm) // GRID_NM


def min_len(area_nm2, width):
    """Least grid length whose rectangle of `width` has an area above `area_nm2`. The decks
    flag an area equal to the limit as well as one under it."""
    width_nm = width * GRID_NM
    return (area_nm2 // width_nm) // GRID_NM + 1


# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

# GDS layer and datatype, as the KLayout deck and Magic's cifinput read them
LAYERS = {
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li1":    (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "capm":   (89, 44),
    "nwell":  (64, 20),
    "dnwell": (64, 18),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "lvtn":   (125, 44),
    "hvi":    (75, 20),
    "lvid":   (81, 60),
    "polyres": (66, 13),
    "urpm":    (79, 20),
}

# text label (5) and pin (16) purposes of the routing layers
LABEL     = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5),
             "met5": (72, 5)}
PIN       = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16),
             "met4": (71, 16), "met5": (72, 16)}
LEF_LAYER = {"li1": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4",
             "met5": "met5"}
METALS    = ("li1", "met1", "met2", "met3", "met4", "met5")


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

# wells
NWELL_W_MIN         = um(0.84)      # nwell.1
NWELL_TAP_ENC       = um(0.18)      # difftap.10: nwell around an n+ tap
NWELL_DNWELL_ENC    = um(0.4)       # nwell.5: nwell past the dnwell's edge
DNWELL_NWELL_ENC    = um(1.03)      # nwell.6: dnwell past the inner edge of its nwell ring
DNWELL_W_MIN        = um(3.0)       # dnwell.2
PTAP_NWELL_SPACE    = um(0.13)      # difftap.11: p+ tap to nwell
TAP_REACH           = um(14.915)    # LU.2 / LU.3, as Magic grows a tap's licons (17 x 0.84 + 0.635)

# diffusion and tap
DIFF_W_MIN          = um(0.15)      # difftap.1
DIFFTAP_SPACE       = um(0.27)      # difftap.3
DIFF_OVER_GATE      = um(0.25)      # poly.7
TAP_AREA_MIN_NM2    = 70110         # psd.10b / nsd.10b

# thick oxide (hvi) of the native nFET
HVI_DIFFTAP_ENC     = um(0.18)      # difftap.22: hvi around diff and tap
MV_NDIFF_PTAP_SPACE = um(0.37)      # difftap.15b: n+ diff to p+ tap inside hvi
# LVID (81/60) is drawn 0.1 um past the row's diffusion, because Magic writes it as each nnfet
# gate grown by 0.1 um. Neither deck holds a rule for it.
LVID_DIFF_ENC       = um(0.1)

# poly
POLY_W_MIN          = um(0.15)      # poly.1a
POLY_SPACE          = um(0.21)      # poly.2
POLY_DIFF_SPACE     = um(0.075)     # poly.4
POLY_TAP_SPACE      = um(0.055)     # poly.5
POLY_ENDCAP         = um(0.13)      # poly.8

# licon
LICON               = um(0.17)      # licon.1 (exact square)
LICON_SPACE         = um(0.17)      # licon.2
LICON_DIFF_ENC      = um(0.04)      # licon.5a
LICON_DIFF_ENC_1D   = um(0.06)      # licon.5c (one direction)
LICON_TAP_ENC_1D    = um(0.12)      # licon.7 (one direction)
LICON_POLY_ENC      = um(0.05)      # licon.8
LICON_POLY_ENC_1D   = um(0.08)      # licon.8a (one direction)
POLYCON_PSDM_SPACE  = um(0.11)      # licon.9
LICON_GATE_SPACE    = um(0.055)     # licon.11
POLYCON_DIFF_SPACE  = um(0.19)      # licon.14
NPC_POLYCON_ENC     = um(0.1)       # licon.15
NPC_W_MIN           = um(0.27)      # npc.1
NPC_SPACE           = um(0.27)      # npc.2

# li1
LI_W_MIN            = um(0.17)      # li.1
LI_SPACE            = um(0.17)      # li.3
LI_LICON_ENC_1D     = um(0.08)      # li.5 (one direction)
LI_AREA_MIN_NM2     = 56100         # li.6

# mcon, met1
MCON                = um(0.17)      # ct.1
MCON_SPACE          = um(0.19)      # ct.2
M1_W_MIN            = um(0.14)      # met1.1
M1_SPACE            = um(0.14)      # met1.2
M1_MCON_ENC         = um(0.03)      # met1.4
M1_MCON_ENC_1D      = um(0.06)      # met1.5 (one direction)
M1_AREA_MIN_NM2     = 83000         # met1.6

# via1, met2
VIA1                = um(0.15)      # via.1a
VIA1_SPACE          = um(0.17)      # via.2
M1_VIA1_ENC         = um(0.055)     # via.4a
M1_VIA1_ENC_1D      = um(0.085)     # via.5a (two adjacent edges)
M2_W_MIN            = um(0.14)      # met2.1
M2_SPACE            = um(0.14)      # met2.2
M2_VIA1_ENC         = um(0.055)     # met2.4
M2_VIA1_ENC_1D      = um(0.085)     # met2.5 (two adjacent edges)
M2_AREA_MIN_NM2     = 67600         # met2.6

# via2, met3
VIA2                = um(0.2)       # via2.1a
VIA2_SPACE          = um(0.2)       # via2.2
M2_VIA2_ENC         = um(0.04)      # via2.4
M2_VIA2_ENC_1D      = um(0.085)     # via2.5 (two adjacent edges)
M3_W_MIN            = um(0.3)       # met3.1
M3_SPACE            = um(0.3)       # met3.2
M3_VIA2_ENC         = um(0.065)     # met3.4
M3_AREA_MIN_NM2     = 240000        # met3.6

# via3, met4
VIA3                = um(0.2)       # via3.1a
VIA3_SPACE          = um(0.2)       # via3.2
M3_VIA3_ENC         = um(0.06)      # via3.4
M3_VIA3_ENC_1D      = um(0.09)      # via3.5 (two adjacent edges)
M4_W_MIN            = um(0.3)       # m4.1
M4_SPACE            = um(0.3)       # m4.2
M4_HUGE_SPACE       = um(0.4)       # m4.5ab: met4 wider than 3 um
M4_VIA3_ENC         = um(0.065)     # m4.3

# via4, met5
VIA4                = um(0.8)       # via4.1a
VIA4_SPACE          = um(0.8)       # via4.2
M4_VIA4_ENC         = um(0.19)      # via4.4
M5_W_MIN            = um(1.6)       # m5.1
M5_SPACE            = um(1.6)       # m5.2
M5_VIA4_ENC         = um(0.31)      # m5.3
M5_AREA_MIN_NM2     = 4000000       # m5.4

# implants
SDM_W_MIN           = um(0.38)      # nsdm.2 / psdm.2
SDM_DIFF_ENC        = um(0.125)     # nsd.5a / psd.5a
SDM_TAP_ENC         = um(0.125)     # nsd.5b / psd.5b
LVTN_W_MIN          = um(0.38)      # lvtn.1a
LVTN_SPACE          = um(0.38)      # lvtn.2
SDM_SPACE           = um(0.38)      # nsdm.1 / psdm.1 (spacing, as the kit's KLayout deck names it)
LVTN_GATE_ENC       = um(0.18)      # lvtn.4b

# precision poly resistor (res_xhigh_po); the enclosures are those Magic's sky130A tech writes
# around a resistor and its contact heads
RES_CONTACT_W       = um(0.19)      # licon.1b
RES_CONTACT_L       = um(2.0)       # licon.1c
RES_CONTACT_SPACE   = um(0.52)      # licon.2b is 0.35; Magic cuts its slots at 0.52
RES_CONTACT_ENC     = um(0.08)      # poly around a resistor contact
RES_SPACE           = um(0.21)      # poly.2 between resistors
RES_TAP_SPACE       = um(0.48)      # poly.9: resistor poly to diffusion or tap
URPM_RES_ENC        = um(0.2)       # rpm.3
URPM_W_MIN          = um(1.27)      # urpm.1a
PSDM_RES_ENC        = um(0.11)      # psdm over a resistor, as Magic writes it
NPC_RES_ENC         = um(0.095)     # npc over a resistor, as Magic writes it

# MIM capacitor (cap_mim_m3_1): met3 bottom plate, capm, via3 up to the met4 top plate
CAPM_W_MIN          = um(1.0)       # capm.1
CAPM_SPACE          = um(0.84)      # capm.2a
CAPM_PLATE_SPACE    = um(1.2)       # capm.2b: between bottom plates, and to other met3
M3_CAPM_ENC         = um(0.14)      # capm.3
CAPM_VIA3_ENC       = um(0.14)      # capm.4
CAPM_VIA3_SPACE     = um(0.14)      # capm.5
CAPM_M3_SPACE       = um(1.34)      # Magic's capm.11: capm to met3 of another plate
CAPM_VIA2_SPACE     = um(0.14)      # capm.8 is 0.1 in Magic; held at capm.5's 0.14


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# The native nFET has a model only at these finger sizes (W, L) in um; any other size stops
# ngspice with "could not find a valid modelname".
NVT_BINS_UM = ((0.42, 0.5), (0.42, 0.6), (0.42, 0.8), (0.7, 0.5), (0.7, 0.6),
               (1.0, 0.5), (1.0, 0.6), (4.0, 0.5), (10.0, 0.5))

# type n sits in a p-tap ring on the substrate, type p in an n-tap ring and n-well
DEVICES = {
    "nfet_01v8_lvt": {
        "model": "sky130_fd_pr__nfet_01v8_lvt", "tag": "nlvt", "type": "n",
        "l_um": (0.15, 20.0), "w_um": (0.42, 1000.0),
        "implants": ("nsdm", "lvtn"), "hvi": False,
    },
    "pfet_01v8_lvt": {
        # poly.1b: a pfet under lvtn is at least 0.35 um long
        "model": "sky130_fd_pr__pfet_01v8_lvt", "tag": "plvt", "type": "p",
        "l_um": (0.35, 20.0), "w_um": (0.42, 1000.0),
        "implants": ("psdm", "lvtn"), "hvi": False,
    },
    "nfet_03v3_nvt": {
        # Magic's nnfet: diff, poly, nsdm and lvtn under hvi and LVID, no psdm
        "model": "sky130_fd_pr__nfet_03v3_nvt", "tag": "nnvt", "type": "n",
        "bins_um": NVT_BINS_UM,
        "implants": ("nsdm", "lvtn", "lvid"), "hvi": True,
    },
}
