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

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

# Contacts in a ring sit at this pitch or closer, and never in its corners,
# where the enclosure in one direction (licon.7, li.5, met1.5) is lost.
RING_CONTACT_PITCH     = 500
