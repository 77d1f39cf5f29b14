import argparse


class Parser(argparse.ArgumentParser):
    """Argument faults end in one elvane line, as every other fault of the input does."""

    def error(self, message):
        self.exit(2, f"elvane: {message} (see {self.prog} --help)\n")
