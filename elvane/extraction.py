import subprocess


class ExtractionError(Exception):
    pass


def extract(cells, root="."):
    """Kit cells extracted by signoff into build/extracted, as our slices are."""
    command = ["signoff", "extract", "signoff/slices.toml", *cells]
    try:
        subprocess.run(command, cwd=root, check=True, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractionError("signoff is not on PATH") from None
    except subprocess.CalledProcessError as error:
        raise ExtractionError(f"{' '.join(command)} failed: {error.stderr.strip() or error.stdout.strip()}") from None
