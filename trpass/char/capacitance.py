from trpass.char.runner import CharError

# A falling pass-fed pin takes most of its charge after the 50 % point, so its charge over
# swing makes the driver's delay in STA about twice the transistor level's. Its fall
# capacitance is set near the low edge of the factor of 1.35 that the design allows on the
# charge of that edge, which signoff's arcs check also accepts.
PASS_FED_FALL = 1 / 1.30


def first_point_charges(cell, results):
    """{pin: ([C of each rise], [C of each fall])} at the grid's first slew and first load."""
    found = {pin: ([], []) for pin in cell.inputs}
    for run, points in results.items():
        for pin, level in run.moving:
            charge = points[0].charge[pin]
            if (charge > 0) != bool(level):
                raise CharError(f"{cell.name} {run.name}: {pin} {'rises' if level else 'falls'} and its "
                                f"source {'takes back' if level else 'delivers'} {abs(charge) * 1e15:.3g} fC")
            found[pin][0 if level else 1].append(abs(charge))
    return found


def capacitances(cell, results, vdd, pass_fed=()):
    """{pin: (rise, fall)} in F: charge over swing in the largest legal state, the fall of a
    pass-fed pin scaled by PASS_FED_FALL."""
    found = {}
    for pin, (rises, falls) in first_point_charges(cell, results).items():
        if not rises or not falls:
            raise CharError(f"{cell.name}: no run moves {pin} both ways, so it has no capacitance")
        fall = max(falls) / vdd
        found[pin] = (max(rises) / vdd, fall * PASS_FED_FALL if pin in pass_fed else fall)
    return found
