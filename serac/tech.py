"""Layers, design rules and wiring parasitics of IHP SG13G2, as the generators need them."""

# GDS layer and datatype of each drawing, pin and text layer
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# Conductors from Metal1 up, and the via layer between each and the next
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = ["Via1", "Via2", "Via3"]

# Layers that belong to devices and must only appear inside primitive subcells
DEVICE_LAYERS = ["Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell"]

DBU = 0.001  # um per database unit

# Rule values in um, each under the kit's rule name (SG13G2 layout rules)
RULES = {
    "Act.a": 0.15,    # Activ width
    "Act.b": 0.21,    # Activ space
    "Gat.a": 0.13,    # GatPoly width
    "Gat.b": 0.18,    # GatPoly space
    "Gat.c": 0.18,    # GatPoly extension over Activ
    "Gat.d": 0.07,    # GatPoly space to Activ
    "Cnt.a": 0.16,    # Cont size
    "Cnt.b": 0.18,    # Cont space
    "Cnt.c": 0.07,    # Activ enclosure of Cont
    "Cnt.d": 0.07,    # GatPoly enclosure of Cont
    "Cnt.e": 0.14,    # Cont on GatPoly space to Activ
    "pSD.c1": 0.03,   # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,    # pSD space to unrelated N+Activ in PWell
    "pSD.d1": 0.03,   # pSD space to N+Activ in NWell
    "pSD.j": 0.30,    # pSD space to NFET gate
    "NW.c": 0.31,     # NWell enclosure of P+Activ
    "NW.d": 0.31,     # NWell space to external N+Activ
    "NW.e": 0.24,     # NWell enclosure of an NWell tie in N+Activ
    "NW.f": 0.24,     # NWell space to a substrate tie in P+Activ
    "M1.a": 0.16,     # Metal1 width
    "M1.b": 0.18,     # Metal1 space
    "M1.c1": 0.05,    # Metal1 end enclosure of Cont
    "M1.d": 0.09,     # Metal1 area, um2
    "V1.a": 0.19,     # Via1 size
    "V1.b": 0.22,     # Via1 space
    "V1.c": 0.01,     # Metal1 enclosure of Via1
    "V1.c1": 0.05,    # Metal1 end enclosure of Via1
    "Mn.a": 0.20,     # Metal2 to Metal4 width
    "Mn.b": 0.21,     # Metal2 to Metal4 space
    "Mn.c": 0.005,    # MetalN enclosure of the via below
    "Mn.c1": 0.05,    # MetalN end enclosure of the via below
    "Mn.d": 0.144,    # MetalN area, um2
    "Vn.a": 0.19,     # Via2 and Via3 size
    "Vn.b": 0.22,     # Via2 and Via3 space
    "Vn.c": 0.005,    # MetalN enclosure of ViaN
    "Vn.c1": 0.05,    # MetalN end enclosure of ViaN
    "LU.b": 20.0,     # N+Activ in PWell to its nearest pSD tie
    "Mn.e": 0.24,     # MetalN space where one line is over 0.39 um wide and they run over 1 um side by side
    "Mn.f": 0.60,     # MetalN space where one line is over 10 um wide and they run over 10 um side by side
    "TV1.a": 0.42,    # TopVia1 size
    "TV1.b": 0.42,    # TopVia1 space
    "TV1.c": 0.10,    # Metal5 enclosure of TopVia1
    "TV1.d": 0.42,    # TopMetal1 enclosure of TopVia1
    "TM1.a": 1.64,    # TopMetal1 width
    "TM1.b": 1.64,    # TopMetal1 space
    "MIM.a": 1.14,    # MIM width
    "MIM.b": 0.60,    # MIM space
    "MIM.c": 0.60,    # Metal5 enclosure of MIM
    "MIM.d": 0.36,    # MIM enclosure of TopVia1
}

# Router grid: Metal2 rows and Metal3 columns, one wire and one space with room for via ends
TRACK_PITCH = 0.48
WIRE_WIDTH = 0.20

# Wiring to substrate and sheet resistance at the typical corner, from the kit's Magic
# extraction rules (aF/um2, aF/um, ohm/square) and via resistance in ohm
PARASITICS = {
    "Metal1": {"area_af": 35.015, "fringe_af": 39.585, "sheet_ohm": 0.110},
    "Metal2": {"area_af": 18.180, "fringe_af": 34.798, "sheet_ohm": 0.088},
    "Metal3": {"area_af": 11.994, "fringe_af": 31.352, "sheet_ohm": 0.088},
    "Metal4": {"area_af": 8.948, "fringe_af": 29.083, "sheet_ohm": 0.088},
    "Via1": {"via_ohm": 9.0},
    "Via2": {"via_ohm": 9.0},
    "Via3": {"via_ohm": 9.0},
}


def dbu(value_um):
    """A length in um as an integer count of database units."""
    return int(round(value_um / DBU))
