from trpass.char.runner import CharError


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


def capacitances(cell, results, vdd):
    """{pin: (rise, fall)} in F: charge over swing in the largest legal state."""
    found = {}
    for pin, (rises, falls) in first_point_charges(cell, results).items():
        if not rises or not falls:
            raise CharError(f"{cell.name}: no run moves {pin} both ways, so it has no capacitance")
        found[pin] = (max(rises) / vdd, max(falls) / vdd)
    return found
