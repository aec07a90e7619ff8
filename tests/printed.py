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


def write_conditions(folder, table):
    """A conditions.txt of name and value lines, as a deck echoes them."""
    (folder / "conditions.txt").write_text("".join(f"{key} {value}\n" for key, value in table.items()))
