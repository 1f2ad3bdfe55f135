"""SPICE netlists and ngspice logs"""


def logical_lines(text):
    """Lines of a SPICE netlist with every "+" continuation joined to the line it continues"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def printed(text):
    """Every "name = number" line of an ngspice log, by name, the last value of a name kept"""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return values
