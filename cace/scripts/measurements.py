# The figures of one CACE run from the list of measurements that its ngspice run wrote.
import math
import os
import re

FIGURE = re.compile(r"^\s*(\w+)\s+=\s+(\S+)")


def postprocess(results, conditions):
    path = os.path.join(conditions["simpath"], f"{conditions['filename']}_{conditions['N']}.data")
    figures = {}
    with open(path) as lines:
        for line in lines:
            found = FIGURE.match(line)
            if not found:
                continue
            # A measurement that ngspice printed as failed is left out, so that CACE reports it missing.
            try:
                value = float(found[2])
            except ValueError:
                continue
            if math.isfinite(value):
                figures[found[1].lower()] = [value]
    return figures
