# Run by openroad -python: writes, for each probed net of a ring, the layer and centre of the
# largest shape of the pin that drives it, for rings/ring.py to label in the GDS.
import os
import sys

import odb

DRIVERS = (("ring", "enable", "Y"), ("q0", "divider_0", "Q"))
HEADER = b"EHTABDAN"              # first bytes of every OpenDB database


def refuse(message):
    sys.exit(f"elvane: {message}")


def check_database(path):
    if not os.path.isfile(path):
        refuse(f"{path} is missing")
    with open(path, "rb") as handle:
        start = handle.read(len(HEADER))
    if not start:
        refuse(f"{path} is empty")
    if start != HEADER:
        refuse(f"{path} is not an OpenDB database")

    # OpenDB aborts the process on a database that is cut short, and the file records no length to
    # check against. A child process therefore reads it first with its stderr closed, and only its
    # exit status is kept.
    child = os.fork()
    if child == 0:
        os.dup2(os.open(os.devnull, os.O_WRONLY), 2)
        odb.read_db(odb.dbDatabase.create(), path)
        os._exit(0)
    _, status = os.waitpid(child, 0)
    if status != 0:
        refuse(f"{path} is cut short or garbled: OpenDB cannot read it")


def main(arguments):
    if len(arguments) != 2:
        refuse("usage: openroad -python -exit rings/ring_nodes.py DATABASE NODES")
    source, target = arguments
    check_database(source)
    database = odb.dbDatabase.create()
    odb.read_db(database, source)
    chip = database.getChip()
    if chip is None or chip.getBlock() is None:
        refuse(f"{source} holds no block")
    block = chip.getBlock()

    lines = []
    for net, instance, pin in DRIVERS:
        found = block.findInst(instance)
        if found is None:
            refuse(f"{source} has no instance {instance}")
        terminal = found.findITerm(pin)
        if terminal is None or terminal.getNet() is None or terminal.getNet().getName() != net:
            refuse(f"{source}: {instance}/{pin} is not on the net {net}")
        shapes = terminal.getGeometries()
        if not shapes:
            refuse(f"{source}: {instance}/{pin} has no shape")
        layer, rect = max(shapes, key=lambda shape: shape[1].area())
        lines.append(f"{net} {layer.getName()} {(rect.xMin() + rect.xMax()) // 2} {(rect.yMin() + rect.yMax()) // 2}\n")

    temporary = f"{target}.{os.getpid()}.tmp"
    try:
        with open(temporary, "w") as handle:
            handle.writelines(lines)
        os.replace(temporary, target)
    except OSError as error:
        refuse(f"cannot write {target}: {error.strerror or error}")
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


main(sys.argv[1:])
