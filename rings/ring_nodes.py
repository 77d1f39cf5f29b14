# Run by openroad -python: writes, for each probed net of a ring, the layer and centre of the
# largest shape of the pin that drives it, for rings/ring.py to label in the GDS.
import sys

import odb

DRIVERS = (("ring", "enable", "Y"), ("q0", "divider_0", "Q"))

database = odb.dbDatabase.create()
odb.read_db(database, sys.argv[1])
block = database.getChip().getBlock()
lines = []
for net, instance, pin in DRIVERS:
    found = block.findInst(instance)
    if found is None:
        sys.exit(f"elvane: {sys.argv[1]} has no instance {instance}")
    terminal = found.findITerm(pin)
    if terminal is None or terminal.getNet() is None or terminal.getNet().getName() != net:
        sys.exit(f"elvane: {instance}/{pin} is not on the net {net}")
    layer, rect = max(terminal.getGeometries(), key=lambda shape: shape[1].area())
    lines.append(f"{net} {layer.getName()} {(rect.xMin() + rect.xMax()) // 2} {(rect.yMin() + rect.yMax()) // 2}\n")
with open(sys.argv[2], "w") as handle:
    handle.writelines(lines)
