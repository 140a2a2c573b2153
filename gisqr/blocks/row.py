def places(parts, gap, gaps=None, skip=()):
    """Offsets (dx, dy) that put the parts in one row, left to right in their order, every part's bottom on
    y = 0 and `gap` after each part (gaps[key] after that part where given); the parts in `skip` get none."""
    found, x = {}, 0.0
    for key, part in parts.items():
        if key in skip:
            continue
        box = part.bbox()
        found[key] = (x - box.left, -box.bottom)
        x += box.width() + (gaps or {}).get(key, gap)
    return found


def place(cell, parts, gap, gaps=None):
    """The parts absorbed into `cell` in one row, each under its key as a prefix; returns their offsets."""
    found = places(parts, gap, gaps)
    for key, part in parts.items():
        cell.absorb(part, *found[key], prefix=f"{key}_")
    return found
