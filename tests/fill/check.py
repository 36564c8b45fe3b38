#-----------------------------------------------------------------------
# check.py   placement and DRC marker checks for the fill trial
#-----------------------------------------------------------------------

import ast
import collections
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db


def fail(message):
    print(f"fill trial: {message}", file=sys.stderr)
    sys.exit(1)


# placement
def placement(gds, listing, top):
    expected = collections.Counter()
    with open(listing) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 5:
                fail(f"bad line in {listing}: {line.strip()}")
            if fields[0] == top:
                cell, x, y, orientation = fields[1:]
                expected[(cell, float(x), float(y), orientation)] += 1
    if not expected:
        fail(f"no placement of {top} in {listing}")

    layout = klayout.db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"KLayout could not read {gds}: {error}")
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [top]:
        fail(f"{gds} has top cells {tops}, not {top}")

    found = collections.Counter()
    for instance in layout.cell(top).each_inst():
        trans = instance.dcplx_trans
        orientation = "m0" if trans.is_mirror() else "r0"
        if trans.angle != 0 or trans.mag != 1:
            orientation = str(trans)
        found[(instance.cell.name, round(trans.disp.x, 3), round(trans.disp.y, 3), orientation)] += 1
    if found != expected:
        missing = sorted((expected - found).elements())
        extra = sorted((found - expected).elements())
        fail(f"{gds} differs from {listing}: missing {missing}, unexpected {extra}")
    print(sum(found.values()))


# markers
def markers(lyrdb, top, log, status):
    try:
        root = ElementTree.parse(lyrdb).getroot()
    except (OSError, ElementTree.ParseError) as error:
        fail(f"cannot parse {lyrdb}: {error}")
    if root.tag != "report-database" or root.findtext("top-cell") != top:
        fail(f"{lyrdb} is not a report for top cell {top}")
    items = root.find("items")
    if items is None or root.find("categories") is None:
        fail(f"{lyrdb} has no categories or items")

    rules = {category.findtext("name") for category in root.find("categories").findall("category")}
    counts = collections.Counter()
    cells = collections.defaultdict(set)
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        cell = item.findtext("cell")
        if rule not in rules or not cell:
            fail(f"{lyrdb} has a marker that cannot be read: rule '{rule}', cell '{cell}'")
        counts[rule] += 1
        cells[rule].add(cell)

    # The kit's runner skips a deck report that fails to parse when it
    # merges them, so its own verdict must agree with the merged file.
    with open(log, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    for hazard in ("Traceback", "Error parsing", "generated an exception"):
        if hazard in text:
            fail(f"{log} reports '{hazard}'")
    verdict = re.search(r"Violated rules are : (\{.*\})", text)
    if status == "0" and "KLayout DRC Check Passed" in text:
        claimed = set()
    elif status == "1" and verdict:
        claimed = ast.literal_eval(verdict.group(1))
    else:
        fail(f"run_drc.py ended with status {status} and no verdict in {log}")
    if claimed != set(counts):
        fail(f"run_drc.py names rules {sorted(claimed)} but {lyrdb} has markers for {sorted(counts)}")

    for rule in sorted(counts):
        print(f"{rule} {counts[rule]} {','.join(sorted(cells[rule]))}")


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "placement":
        placement(*sys.argv[2:])
    elif len(sys.argv) == 6 and sys.argv[1] == "markers":
        markers(*sys.argv[2:])
    else:
        fail("usage: check.py placement GDS LISTING TOP | markers LYRDB TOP LOG STATUS")
