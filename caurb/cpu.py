"""Print the CPU time (user plus system) of the ngspice process that runs this script."""

import os
import sys


def stat(pid):
    with open(f"/proc/{pid}/stat") as file:
        text = file.read()
    # the command name may hold spaces, so the fields are counted after its closing bracket
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


pid = os.getppid()
while pid > 1:
    name, parent, seconds = stat(pid)
    if name.startswith("ngspice"):
        # Standard error, because ngspice buffers its standard output in blocks when it goes
        # to a file, and a child's line there can land in the middle of one of its own.
        print(f"cpu_s = {seconds:.2f}", file=sys.stderr)
        sys.exit(0)
    pid = parent
sys.exit("no ngspice process above this one")
