# ==============================================================================
# tech.py                    SKY130 layers and the rule values drawn to
# ==============================================================================

# Every length is in nanometres, the layout's database unit. Each rule value
# carries the kit's rule name in its own name, so that a drawing fault points
# straight at the rule it breaks.

KIT = "sky130"
GRID = 5

# ------------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ------------------------------------------------------------------------------

NWELL                  = (64, 20)
DIFF                   = (65, 20)
TAP                    = (65, 44)
POLY                   = (66, 20)
LICON                  = (66, 44)
LI                     = (67, 20)
LI_LABEL               = (67, 5)
MCON                   = (67, 44)
MET1                   = (68, 20)
MET1_LABEL             = (68, 5)
MET1_PIN               = (68, 16)
VIA1                   = (68, 44)
MET2                   = (69, 20)
MET2_LABEL             = (69, 5)
MET2_PIN               = (69, 16)
NSDM                   = (93, 44)
PSDM                   = (94, 20)
NPC                    = (95, 20)
BOUNDARY               = (235, 4)

LABEL_OF = {MET1: MET1_LABEL, MET2: MET2_LABEL, LI: LI_LABEL}
PIN_OF   = {MET1: MET1_PIN, MET2: MET2_PIN}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

MODEL = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}
DEVICE_W_MIN           = 420     # the models' least width, both devices
DEVICE_L_MIN           = 150     # poly.1a, and the models' least length

# The binned models of both devices end at these widths and lengths, and
# ngspice finds no bin at the end value itself.
DEVICE_W_END           = 1010000
DEVICE_L_END           = 20200

# ------------------------------------------------------------------------------
# Wells and implants
# ------------------------------------------------------------------------------

NWELL_1_WIDTH          = 840
NWELL_2A_SPACE         = 1270
DIFFTAP_8_NWELL_PDIFF  = 180     # n-well enclosure of p+ diffusion
DIFFTAP_9_NDIFF_NWELL  = 340     # n+ diffusion to n-well
DIFFTAP_10_NWELL_NTAP  = 180     # n-well enclosure of n+ tap
DIFFTAP_11_PTAP_NWELL  = 130     # p+ tap to n-well
NSDM_2_WIDTH           = 380
NSDM_1_SPACE           = 380
PSDM_5A_DIFF           = 125     # implant enclosure of diffusion or tap
NPC_1_WIDTH            = 270
NPC_2_SPACE            = 270

# ------------------------------------------------------------------------------
# Diffusion and poly
# ------------------------------------------------------------------------------

DIFFTAP_1_WIDTH        = 150
DIFFTAP_3_SPACE        = 270
POLY_1A_WIDTH          = 150
POLY_2_SPACE           = 210
POLY_4_DIFF            = 75      # field poly to diffusion
POLY_7_DIFF_OVERHANG   = 250     # diffusion beyond the gate
POLY_8_ENDCAP          = 130     # poly beyond the diffusion
NSD_10B_TAP_AREA       = 70110   # nm2, least tap area

# ------------------------------------------------------------------------------
# Contacts and local interconnect
# ------------------------------------------------------------------------------

LICON_1_SIZE           = 170
LICON_2_SPACE          = 170
LICON_5A_DIFF          = 40      # diffusion enclosure of a contact
LICON_5C_DIFF_ONE      = 60      # the same, in one direction
LICON_7_TAP_ONE        = 120     # tap enclosure of a contact, one direction
LICON_8_POLY           = 50      # poly enclosure of a contact
LICON_8A_POLY_ONE      = 80      # the same, in one direction
LICON_11_GATE          = 55      # diffusion contact to gate
LICON_14_POLY_DIFF     = 190     # poly contact to n+ diffusion
LICON_9_POLY_PDIFF     = 235     # poly contact to p+ diffusion, with psdm.5a
LICON_4_NPC            = 90      # diffusion contact to npc
NPC_POLY_CONTACT       = 100     # npc enclosure of a poly contact
LI_1_WIDTH             = 170
LI_3_SPACE             = 170
LI_5_CONTACT_ONE       = 80      # li enclosure of a contact, one direction
LI_6_AREA              = 56100   # nm2

# ------------------------------------------------------------------------------
# Metal
# ------------------------------------------------------------------------------

MCON_1_SIZE            = 170
MCON_2_SPACE           = 190
MET1_4_MCON            = 30
MET1_5_MCON_ONE        = 60
MET1_1_WIDTH           = 140
MET1_2_SPACE           = 140
MET1_6_AREA            = 83000   # nm2
VIA_1A_SIZE            = 150
VIA_2_SPACE            = 170
VIA_4A_MET1            = 55
VIA_5A_MET1_ONE        = 85
MET2_1_WIDTH           = 140
MET2_2_SPACE           = 140
MET2_4_VIA             = 55
MET2_5_VIA_ONE         = 85
MET2_6_AREA            = 67600   # nm2
VIA2_1A_SIZE           = 200
VIA2_2_SPACE           = 200
VIA2_4_MET2            = 40
VIA2_4A_MET2_ONE       = 85      # met2 enclosure of via2 in one direction
MET3_4_VIA2            = 65

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

# Contacts in a ring sit at this pitch or closer, and never in its corners,
# where the enclosure in one direction (licon.7, li.5, met1.5) is lost.
RING_CONTACT_PITCH     = 500

# ------------------------------------------------------------------------------
# Poly resistors (res_xhigh_po)
# ------------------------------------------------------------------------------

# Magic reads URPM poly as res_xhigh_po and RPM poly as res_high_po, so the
# 2 kohm/sq device is drawn on URPM. Magic reports l over the POLYRES marker,
# which reaches into both heads: the body plus 2 * POLYRES_RES_HEAD.

POLYRES                = (66, 13)
URPM                   = (79, 20)
RES_XHIGH_MODEL        = "sky130_fd_pr__res_xhigh_po"
RES_XHIGH_WIDTHS       = (350, 690, 1410, 2850, 5730)   # the only widths the kit models
RES_XHIGH_MODELS       = {width: f"{RES_XHIGH_MODEL}_{width // 1000}p{width % 1000 // 10:02d}" for width in RES_XHIGH_WIDTHS}
RES_XHIGH_BODY_MIN     = 500     # the kit's least body length; neither its model nor its generator bounds the longest
LICON_1C_RES_HEAD      = 2160    # poly head beyond the body (licon.1c + li.5)
POLYRES_RES_HEAD       = 80      # POLYRES reach into each head
LICON_1B_RES_SLOT      = 190     # slot width
LICON_1C_RES_SLOT      = 2000    # slot length
RES_SLOT_SPACE         = 520     # as Magic writes them; licon.2b allows 350
URPM_1A_WIDTH          = 1270
URPM_2_SPACE           = 840
URPM_3_RES             = 200     # urpm enclosure of the resistor's poly
NPC_RES_POLY           = 95      # npc enclosure of the resistor's poly
PSDM_RES_POLY          = 125     # psdm enclosure of the resistor's poly
PSDM_1_SPACE           = 380
POLY_9_RES_DIFF        = 480     # poly resistor to diffusion or tap

# ------------------------------------------------------------------------------
# MiM capacitors (cap_mim_m3_1)
# ------------------------------------------------------------------------------

# CAPM over MET3 is the capacitor; its top plate is reached through VIA3 on
# MET4. Magic grows a VIA3 over CAPM to 0.32 um, so the 0.2 um squares sit on
# the 0.4 um pitch of via3.1 plus via3.2 and no closer.

VIA2                   = (69, 44)
MET3                   = (70, 20)
MET3_LABEL             = (70, 5)
VIA3                   = (70, 44)
MET4                   = (71, 20)
MET4_LABEL             = (71, 5)
MET5                   = (72, 20)
CAPM                   = (89, 44)
MIM_MODEL              = "sky130_fd_pr__cap_mim_m3_1"
CAPM_1_WIDTH           = 1000
CAPM_SIDE_MAX          = 30000   # the largest side that the kit's Magic device generator draws
CAPM_2A_SPACE          = 840
CAPM_2B_PLATE_SPACE    = 1200    # between bottom plates, unless one met3 joins them
CAPM_3_MET3            = 140     # met3 enclosure of capm
CAPM_4_VIA3            = 140     # capm enclosure of via3
CAPM_5_VIA3_SPACE      = 140     # capm to a via3 outside it
CAPM_11_MET3_SPACE     = 1340    # capm to unrelated met3, Magic's value; the KLayout deck's is 500
VIA3_1_SIZE            = 200
VIA3_2_SPACE           = 200
VIA3_4_MET3            = 60
VIA3_5_MET3_ONE        = 90
MET3_1_WIDTH           = 300
MET3_2_SPACE           = 300
MET3_3D_WIDE_SPACE     = 400     # to met3 wider than 3 um
MET3_6_AREA            = 240000  # nm2
MET4_1_WIDTH           = 300
MET4_2_SPACE           = 300
MET4_3_VIA3            = 65
MET4_4A_AREA           = 240000  # nm2
MET4_5B_WIDE_SPACE     = 400     # to met4 wider than 3 um
