"""IHP SG13G2 layers, the rule values the generators draw to, and current-density limits."""

import math
import os
from pathlib import Path

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"

# LAYERS (number, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
EMWIND = (33, 0)
EMWIHV = (156, 0)
TRANS = (26, 0)
POLYRES = (128, 0)

PIN_DATATYPE = 2
LABEL_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
METAL_LAYER = dict(zip(METALS, [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]))

# Via between METALS[i] and METALS[i + 1]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
VIA_LAYER = dict(zip(VIAS, [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]))

# RULES (um), from the kit's layout rules
GRID = 0.005
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
               "TopMetal1": 1.64, "TopMetal2": 2.00}
METAL_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
               "TopMetal1": 1.64, "TopMetal2": 2.00}
WIDE_METAL_SPACE = 0.60  # Metal1 to Metal5 wider than 10 um (M1.f, Mn.f)
# a line wider than 0.3 um beside another over a parallel run of more than 1 um (M1.e)
WIDE_LINE_SPACE = {"Metal1": 0.22}

VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.90}
# Arrays of more than three rows and columns need the wider array spacing (V1.b1, Vn.b1)
VIA_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42, "TopVia2": 1.06}
# Enclosure by the metal below and the metal above; Metal1 to Metal5 take the endcap value on every side
VIA_ENCLOSURE = {"Via1": (0.05, 0.05), "Via2": (0.05, 0.05), "Via3": (0.05, 0.05),
                 "Via4": (0.05, 0.05), "TopVia1": (0.10, 0.42), "TopVia2": (0.50, 0.50)}

# CURRENT-DENSITY LIMITS, DC, from the process specification (Section 2.15, 11 years at 105 C)
# Narrow Metal1 to Metal5 lines may carry a fixed current that is above width times density,
# so holding every width to the density is on the safe side.
CURRENT_PER_WIDTH_MA_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                           "TopMetal1": 15.0, "TopMetal2": 16.0}
CURRENT_PER_VIA_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
CURRENT_PER_CONTACT_MA = 0.3

# CONTACTS (Cnt.a, Cnt.b)
CONTACT_SIZE = 0.16
CONTACT_SPACE = 0.18

# FRONT END (um)
ACTIV_SPACE = 0.21                # Act.b
CONTACT_POLY_ENCLOSURE = 0.07     # Cnt.d
POLY_CONTACT_TO_ACTIV = 0.14      # Cnt.e
METAL1_ENDCAP = 0.05              # M1.c1
METAL2_WIDE_SPACE = 0.24          # M2.e, beside a line wider than 0.39 um
METAL2_MIN_AREA = 0.144           # M2.d, um2
TAP_MIN_UM = 0.78                 # ptap1_minLW and ntap1_minLW of the PCells
# The ntap1 PCell draws nBuLay 0.24 um around its Activ, and the deck refuses an ntap1 narrower than 1 um
NTAP_MIN_UM = 1.0                 # NBL.a
NWELL_TAP_ENCLOSURE = 0.24        # NW.e
NBL_SPACE_OTHER_NET = 3.2         # NBL.c

# RESISTANCE, typical values of the process specification (Sections 2.13 and 2.14)
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
             "TopMetal1": 0.018, "TopMetal2": 0.011}
VIA_OHM = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
CUT_LAYER = dict(VIA_LAYER, Cont=CONT)

# DEVICES
HBT_DEVICES = {"npn13G2": "npn13G2", "npn13G2v": "npn13G2V"}  # model name: PCell name
HBT_NX = (1, 4)
HBT_COUNT = (1, 16)
HBT_LE_UM = {"npn13G2": (0.9, 0.9), "npn13G2v": (1.0, 5.0)}
HBT_WE_UM = {"npn13G2": 0.07, "npn13G2v": 0.12}

# sg13_hv MOS: model name and PCell name
MOS_DEVICES = {"nmos": ("sg13_hv_nmos", "nmosHV"), "pmos": ("sg13_hv_pmos", "pmosHV")}
MOS_W_UM = (0.3, 10.0)   # one finger
MOS_L_UM = (0.45, 5.0)
PAIR_FINGERS = (2, 8)    # per half
MIRROR_FINGERS = (1, 8)  # per unit
MIRROR_DRAINS = (1, 4)
MIRROR_RATIO = (1, 8)
MIRROR_UNITS = 16

MIM_UNIT_UM = (5.0, 30.0)
MIM_UNITS = (1, 16)
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18

# RPPD
RPPD_W_UM = (0.5, 4.0)
RPPD_MIN_L_UM = 0.5
RPPD_SEGMENTS = (1, 16)
RPPD_DUMMIES = (1, 4)
RPPD_MODES = ("series", "parallel")
# Limits of the kit's rppd PCell (rppdG2_ipspec 1.2e3 A/m of width, rppdG2_ikspec 0.30 mA per contact)
RPPD_CURRENT_PER_WIDTH_MA_UM = 1.2
RPPD_CURRENT_PER_CONTACT_MA = 0.30
# Typical corner of the ngspice model: rsh_rppd of cornerRES.lib, and rzspec at each head
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_UM = 35.0
# The rppd subcircuit passes weff = w + 0.006 um, and the r3_cmc card adds its own xw of 0.006 um on top
RPPD_WIDTH_GAIN_UM = 0.012


class KitError(ValueError):
    pass


def kit_root(name=KIT):
    """Folder of the named kit under PDK_ROOT; an unknown or missing kit is an error."""
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; akelay draws for {KIT}")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not (root / "libs.tech" / "klayout").is_dir():
        raise KitError(f"kit {name} not found under {pdk_root}")
    return root


def on_grid(value):
    if not math.isfinite(value):
        return False
    return abs(round(value / GRID) * GRID - value) < 1e-9


def snap(value):
    return round(round(value / GRID) * GRID, 6)
