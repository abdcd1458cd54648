# ------------------------------------------------------------------------------
# options.py    run folder and environment defaults of the options
# ------------------------------------------------------------------------------

import os

from .numbers import MeasureError


def in_folder(folder, name, option):
    if os.path.isabs(name):
        return name
    if not folder:
        raise MeasureError(f"{option} {name} is a name in the run folder, and neither --dir nor SIGNOFF_DIR is given")
    return os.path.join(folder, name)


def needed(value, option, variable):
    if value is None:
        raise MeasureError(f"neither {option} nor {variable} is given")
    return value
