# Design notes

Each entry is a design failure met while building legtdc: what failed, why, and what fixed it.
Figures name the bench and corner that produced them and whether they come from the schematic,
an extracted layout or the model.
