"""Values that an ngspice run prints"""


def printed(text):
    """Every "name = number" line of an ngspice log, by name"""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and value.split():
            try:
                values[name.strip()] = float(value.split()[0])
            except ValueError:
                pass
    return values
