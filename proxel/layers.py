"""GDS layers of the kit, as (layer, datatype)."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
MIM = (36, 0)
VMIM = (129, 0)
PRBOUNDARY = (189, 0)

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPVIA2 = (133, 0)

# metal stack bottom up, and the via above each metal
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]
NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
         TOPMETAL1: "TopMetal1", TOPMETAL2: "TopMetal2", VIA1: "Via1", VIA2: "Via2", VIA3: "Via3", VIA4: "Via4",
         TOPVIA1: "TopVia1", TOPVIA2: "TopVia2"}


def slit(metal):
    """The slit layer of a metal (datatype 24), drawn over the solid plate."""
    return (metal[0], 24)


def label(metal):
    """The text layer of a metal (datatype 25), where port labels go."""
    return (metal[0], 25)
