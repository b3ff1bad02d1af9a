# Driver for tests/test_ties.py, run inside KLayout (klayout -zz -r): draws small layouts of N+ active,
# p+ ties and N-wells and prints, a JSON line each, what layout/ties.py finds out of reach in each.
import json
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "layout"))
from ties import LAYERS, far_from_ties  # noqa: E402

# Each case: name -> shapes (layer, x1, y1, x2, y2 in um). A tie is Activ under pSD.
TIE = [("Activ", 0.0, 0.0, 0.78, 0.78), ("pSD", -0.03, -0.03, 0.81, 0.81)]
CASES = {
    "near": TIE + [("Activ", 15.0, 0.0, 16.0, 1.0)],
    "far": TIE + [("Activ", 25.0, 0.0, 26.0, 1.0)],
    # one shape, its left part in reach: the part past 0.78 + 20 um is out of it
    "long": TIE + [("Activ", 2.0, 0.0, 32.0, 1.0)],
    # 15 um right of and 15 um above the tie's corner: 21.2 um away, though inside a square reach
    "diagonal": TIE + [("Activ", 15.78, 15.78, 16.78, 16.78)],
    # N+ in an N-well is a well tap, not judged; the near one keeps the case from being empty
    "in_nwell": TIE + [("Activ", 15.0, 0.0, 16.0, 1.0), ("Activ", 40.0, 0.0, 41.0, 1.0),
                       ("NWell", 39.0, -1.0, 42.0, 2.0)],
    # p+ in an N-well is no substrate tie
    "tie_in_nwell": TIE + [("NWell", -1.0, -1.0, 1.78, 1.78), ("Activ", 10.0, 0.0, 11.0, 1.0)],
    "no_n_active": TIE,
}


def run(shapes):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))
    try:
        return {"far": [[round(value, 3) for value in box] for box in far_from_ties(layout, cell)]}
    except ValueError as error:
        return {"error": str(error)}


for name, shapes in CASES.items():
    print(json.dumps({"case": name, **run(shapes)}))
sys.stdout.flush()
