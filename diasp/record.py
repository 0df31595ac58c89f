"""Operating points and run verdicts of the block-bench records (doc/corners.txt, doc/crossings.txt)."""
import re

FLAG = re.compile(r"^([a-z0-9_]+_ok) = 0$", re.MULTILINE)


def parse_point(text):
    """'tt' is a corner at its own supply and temperature; 'ss,-40,1.71' names both."""
    fields = text.split(",")
    if len(fields) == 1 and fields[0]:
        return fields[0], None, None
    if len(fields) == 3 and fields[0]:
        float(fields[1])
        float(fields[2])
        return fields[0], fields[1], fields[2]
    raise ValueError(f"a point is CORNER or CORNER,TEMP,VDD, not {text!r}")


def verdict(status, output):
    """None for a completed run (exit 0, no _ok flag at 0), else the reason it failed."""
    if status != 0:
        lines = [line for line in output.splitlines() if line.strip()]
        return f"exit {status}: {lines[-1] if lines else 'no output'}"
    flags = FLAG.findall(output)
    if flags:
        return " ".join(f"{flag} = 0" for flag in flags)
    return None
