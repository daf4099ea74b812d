# ----------------------------------------------------------------------------------------------
# gen_rules.py: drawn cases for layout/rules.py
# ----------------------------------------------------------------------------------------------
# $PYTHON_EXE tests/cases/gen_rules.py build/rules_cases   (one GDS a case, cell "case")
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL, M1, M2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0)


def case(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, x0, y0, x1, y1 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(os.path.join(folder, name + ".gds"))


def tie(x, y):
    """Substrate tie, 1 um square."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def nplus(x, y):
    return [(ACTIV, x, y, x + 1, y + 1)]


def lines(layer, wide, gap, run, narrow=0.2, length=3.0):
    """A line 'wide' across, and beside it a line 'narrow' across and 'run' long at 'gap'."""
    return [(layer, 0, 0, length, wide), (layer, 0, wide + gap, run, wide + gap + narrow)]


def main(folder):
    os.makedirs(folder, exist_ok=True)
    cases = {
        # LU.b: the N+ square's point farthest from every tie sets the figure
        "lu_near": tie(0, 0) + nplus(5, 0),                       # 5.000
        "lu_far": tie(0, 0) + nplus(24, 0),                       # 24.000, fails
        "lu_edge_in": tie(0, 0) + nplus(19.9, 0),                 # 19.900
        "lu_edge_out": tie(0, 0) + nplus(20.1, 0),                # 20.100, fails
        "lu_diagonal": tie(0, 0) + nplus(14.5, 14.5),             # 14.5 * sqrt(2) = 20.506, fails
        "lu_two_ties": tie(0, 0) + tie(30, 0) + nplus(15, 0),     # 14.500 from either
        "lu_in_well": tie(0, 0) + nplus(30, 0) + [(NWELL, 29.5, -0.5, 31.5, 1.5)],   # 0.000: a well tie
        "lu_tie_in_well": tie(0, 0) + [(NWELL, -0.5, -0.5, 1.5, 1.5)] + nplus(5, 0),  # no substrate tie, fails
        # M1.e: beside a line over 0.30 wide, 0.22 over a run above 1.0
        "m1e_pass": lines(M1, 0.5, 0.22, 3.0),                    # 0.220
        "m1e_fail": lines(M1, 0.5, 0.20, 3.0),                    # 0.200, fails
        "m1e_run_1um": lines(M1, 0.5, 0.20, 1.0),                 # run not above 1.0: 2.000
        "m1e_run_over": lines(M1, 0.5, 0.20, 1.1),                # 0.200, fails
        "m1e_narrow": lines(M1, 0.30, 0.20, 3.0),                 # 0.30 is not wider: 2.000
        "m1e_notch": [(M1, 0, 0, 0.5, 3), (M1, 0.7, 0, 1.2, 3), (M1, 0, -0.5, 1.2, 0)],   # 0.200, fails
        # M2.e: beside a line over 0.39 wide, 0.24 over a run above 1.0
        "m2e_pass": lines(M2, 0.4, 0.24, 3.0),                    # 0.240
        "m2e_fail": lines(M2, 0.4, 0.22, 3.0),                    # 0.220, fails
        "m2e_narrow": lines(M2, 0.39, 0.22, 3.0),                 # 2.000
    }
    for name, shapes in cases.items():
        case(folder, name, shapes)
    print(f"wrote {len(cases)} cases in {folder}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/rules_cases")
