import subprocess


class ExtractionError(Exception):
    pass


def extract(cells, root="."):
    """Kit cells extracted by signoff into build/extracted, as our slices are."""
    command = ["signoff", "extract", "signoff/slices.toml", *cells]
    # signoff's own words go into one line, and a byte that is not UTF-8 is shown escaped
    try:
        subprocess.run(command, cwd=root, check=True, capture_output=True, text=True, errors="backslashreplace")
    except FileNotFoundError:
        raise ExtractionError("signoff is not on PATH") from None
    except subprocess.CalledProcessError as error:
        said = "; ".join(line.strip() for line in (error.stderr.strip() or error.stdout).splitlines() if line.strip())
        raise ExtractionError(f"{' '.join(command)} failed: {said}") from None
