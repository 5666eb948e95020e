import re

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """Integer figures printed as 'name = number', each exactly once, for every name asked."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            found[name] = int(value)
        except ValueError:
            raise ValueError(f"{name} is not an integer: {value!r}") from None
        if found[name] < 0:
            raise ValueError(f"{name} is negative: {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found
