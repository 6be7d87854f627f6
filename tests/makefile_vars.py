import re
from pathlib import Path

MAKEFILE = Path(__file__).resolve().parents[1] / "Makefile"


# a simple 'NAME := value' of the Makefile, so the tests run the table script as make does
def make_variable(name):
    found = re.search(rf"^{name} := (.*)$", MAKEFILE.read_text(), re.MULTILINE)
    if not found:
        raise KeyError(f"{name} is not set in {MAKEFILE}")
    return found.group(1).strip()


def corner_table_command(bench, prefix, format_=""):
    command = ["awk", "-v", f"bench={bench}", "-v", f"figures={make_variable(prefix + '_FIGURES')}",
               "-v", f"titles={make_variable(prefix + '_TITLES')}"]
    if format_:
        command += ["-v", f"format={format_}"]
    return command + ["-f", str(MAKEFILE.parent / "benches" / "corner_table.awk")]
