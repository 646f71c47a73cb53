# =============================================================================
# command.py          inputs of a sign-off command bench
# =============================================================================

import os
from pathlib import Path


class InputError(RuntimeError):
    pass


def bench_inputs():
    """Run folder, header text and netlist path that signoff hands a command.

    The folder is made if it is missing. Paths are absolute, because the
    command's own decks run from subfolders.
    """
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise InputError(f"{missing.args[0]} is not set") from None
    for path in (header, netlist):
        if not path.is_file():
            raise InputError(f"missing {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve(), header.read_text(), netlist.resolve()
