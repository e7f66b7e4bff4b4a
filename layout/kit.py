# kit: what the project's layout scripts share (imported by sram_array.py, sram_col.py,
# sram_rowdrv.py and sram_bank.py): the output folder, the kit's layers (sg13g2.map: drawing, pin
# and text purposes), and one layout set up for the kit's technology with its layer lookup and the
# kit's PCells of library SG13_dev, each size made once.
import os
import pya

OUT = os.path.join(os.environ.get("SRAM_ROOT", os.getcwd()), "build", "gds")

ACT, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
V3, M4 = (49, 0), (50, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}
TXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25)}


class Kit:
    """A layout in the kit's technology (database unit 1 nm), its layers and its PCells."""

    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self._layers = {}
        self._pcells = {}

    def L(self, spec):
        """The layer index of (layer, datatype), made on first use."""
        if spec not in self._layers:
            self._layers[spec] = self.ly.layer(spec[0], spec[1])
        return self._layers[spec]

    def pcell(self, name, **params):
        """The kit's PCell NAME at PARAMS (strings such as '0.42u'), made once for each size."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            c = self.ly.create_cell(name, "SG13_dev", params)
            if c is None:
                raise RuntimeError(f"PCell {name} not found: is KLAYOUT_PATH the kit's klayout folder?")
            self._pcells[key] = c
        return self._pcells[key]

    def forget(self, cell):
        """Drops CELL from the PCells made, so that the next call makes it anew."""
        for key in [k for k, v in self._pcells.items() if v is cell]:
            del self._pcells[key]
