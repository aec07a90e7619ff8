# ------------------------------------------------------------------------------
# printed.py    figures that a bench prints, for the tests
# ------------------------------------------------------------------------------

def figures(text):
    found = {}
    for line in text.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=", 1)
            found[name.strip()] = float(value.split()[0])
    return found
