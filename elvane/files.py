import json
import math
import os
import re
import uuid
from contextlib import ExitStack, contextmanager, suppress
from pathlib import Path


class WriteError(Exception):
    pass


def read_text(path, error, hint=""):
    """A text file that another step or tool wrote; missing, unreadable or not UTF-8, it raises error
    naming the file."""
    path = Path(path)
    tail = f"; {hint}" if hint else ""
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise error(f"{path} is missing{tail}") from None
    except OSError as fault:
        raise error(f"cannot read {path}: {fault.strerror or fault}{tail}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as fault:
        line = data[:fault.start].count(b"\n") + 1
        raise error(f"{path} holds a byte that is not UTF-8 (line {line}, byte {fault.start}){tail}") from None


class Constant(ValueError):
    pass


def refuse_constant(text):
    raise Constant(text)


def read_json(path, error, hint, keys=()):
    """The JSON object that an earlier step wrote to path, with every key named; a fault raises error."""
    path = Path(path)
    text = read_text(path, error, hint)
    try:
        data = json.loads(text, parse_constant=refuse_constant)
    except Constant as fault:
        raise error(f"{path} holds {fault}, which is no finite number; {hint}") from None
    except ValueError:
        raise error(f"{path} is not valid JSON; {hint}") from None
    if not isinstance(data, dict):
        raise error(f"{path} holds no JSON object; {hint}")
    for key in keys:
        if key not in data:
            raise error(f"{path} has no {key}; {hint}")
    return data


# Only lines in the form of ngspice's echo count. A measure pads its name before the equals sign,
# so its own result lines never match.
PRINTED = re.compile(r"\s*([a-z][a-z0-9_]*) = (\S+)\s*")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_printed(text, source, error):
    """Every figure that a run printed as 'name = number'; a fault raises error naming source and name."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.fullmatch(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise error(f"{source}: {name} is printed as {value!r}, which is no finite number")
        if name in found:
            raise error(f"{source}: {name} is printed twice")
        found[name] = float(value)
    return found


def make_folder(path):
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise WriteError(f"{path} is not a folder")
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise WriteError(f"cannot make the folder {path}: {error.strerror or error}") from None


@contextmanager
def replacing(path):
    """A temporary path beside path, renamed over it once the block ends without an error.

    The temporary name keeps the target's suffix, for writers that choose a format by it."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{uuid.uuid4().hex[:8]}.tmp{path.suffix}")
    try:
        yield temporary
        os.replace(temporary, path)
    except OSError as error:
        raise WriteError(f"cannot write {path}: {error.strerror or error}") from None
    finally:
        # under a path that is no folder even the clean-up fails, and the write's own error must stand
        with suppress(OSError):
            temporary.unlink(missing_ok=True)


def write_text(path, text):
    with replacing(path) as temporary:
        write_temporary(temporary, text)


def write_temporary(temporary, text):
    with open(temporary, "x") as handle:
        handle.write(text)
        handle.flush()
        os.fsync(handle.fileno())


def write_texts(texts):
    """Several files, all or none: every one is written beside its target before the first is renamed."""
    with ExitStack() as stack:
        for path, text in texts.items():
            make_folder(Path(path).parent)
            temporary = stack.enter_context(replacing(path))
            try:
                write_temporary(temporary, text)
            except OSError as error:
                raise WriteError(f"cannot write {path}: {error.strerror or error}") from None


def shape_count(layout):
    return sum(cell.shapes(layer).size() for cell in layout.each_cell() for layer in layout.layer_indexes())


def klayout_reason(error):
    """The cause in a KLayout RuntimeError, without the file and the method that it names."""
    text = str(error)
    number = re.search(r"\(errno=(\d+)\)", text)
    if number:
        return os.strerror(int(number.group(1)))
    return re.split(r",? in file: | in \w+\.\w+$", text)[0]


@contextmanager
def quiet_klayout():
    """KLayout's warnings held back, since they go to stderr ahead of its RuntimeError."""
    import klayout.tl as tl
    level = tl.Logger.verbosity
    tl.Logger.set_verbosity(-1)
    try:
        yield
    finally:
        tl.Logger.set_verbosity(level)


def write_gds(layout, path, options):
    # KLayout's Layout.write returns normally when the disk is full or a file-size limit cuts the
    # file short, so the file is read back and held to the layout before it replaces the target.
    import klayout.db as db
    with replacing(path) as temporary:
        try:
            layout.write(str(temporary), options)
        except RuntimeError as error:
            raise WriteError(f"cannot write {path}: {klayout_reason(error)}") from None
        written = db.Layout()
        try:
            with quiet_klayout():
                written.read(str(temporary))
        except RuntimeError as error:
            raise WriteError(f"cannot write {path}: the written GDS does not read back ({klayout_reason(error)})") from None
        if shape_count(written) != shape_count(layout):
            raise WriteError(f"cannot write {path}: the written GDS holds {shape_count(written)} of "
                             f"{shape_count(layout)} shapes")
