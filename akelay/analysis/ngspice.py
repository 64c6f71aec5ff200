import re

FAILURES = (
    re.compile(r"^\s*error\b.*$", re.I | re.M),
    re.compile(r"^.*timestep too small.*$", re.I | re.M),
    re.compile(r"^.*simulation\(s\) aborted.*$", re.I | re.M),
    re.compile(r"^.*doAnalyses:.*$", re.M),
)


def log_failure(returncode, log):
    """The first line of an ngspice log that marks a failed or aborted analysis, or None."""
    for pattern in FAILURES:
        match = pattern.search(log)
        if match:
            return match.group(0).strip()
    if returncode != 0:
        return f"ngspice exit status {returncode}"
    return None


def printed(log, name, error, where):
    """The one number that a log prints as 'NAME = value' on a line of its own."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, flags=re.M)
    if len(found) != 1:
        raise error(f"{where}: {len(found)} lines '{name} = ', one is needed")
    try:
        return float(found[0])
    except ValueError:
        raise error(f"{where}: {name} {found[0]!r} is not a number") from None
