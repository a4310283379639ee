# ----------------------------------------------------------------------------
# netlist_text.py  fields and elements of SPICE netlist text
# ----------------------------------------------------------------------------

import re

from command import BenchError

COMMENT = re.compile(r";|\s\$")


def fields_of(line):
    return COMMENT.split(line, maxsplit=1)[0].split()


def group_lines(lines, where):
    """Lines of a netlist, each element with its continuations."""
    groups = []
    for line in lines:
        if line.lstrip().startswith("+"):
            if not groups:
                raise BenchError(f"{where}: continuation without an element")
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def element_fields(group):
    """Fields of one element over its continuation lines."""
    fields = fields_of(group[0])
    for line in group[1:]:
        fields += fields_of(line.lstrip()[1:])
    return fields
