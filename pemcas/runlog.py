# =============================================================================
# runlog.py  Run folder, deck log and command entry of the post scripts
# =============================================================================

import os
import re
import sys
from pathlib import Path

from pemcas.waveform import MeasurementError, finite_number

LOG_FILE = "run.log"
INPUT_CM_LIMIT_MV = 5.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so the run folder is unknown")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")
    return folder


def logged_value(folder, name):
    """The one value that the deck printed as 'name = value' in its log."""
    path = Path(folder) / LOG_FILE
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"))
    if not found:
        raise MeasurementError(f"{path} prints no {name}")
    if len(found) > 1:
        raise MeasurementError(f"{path} prints {name} {len(found)} times, the deck ran its analyses more than once")
    return finite_number(found[0], f"{name} in {path}")


def input_cm_error(folder):
    """Summing-node common mode minus V(VICM) in mV, which must lie within the limit."""
    error_mv = logged_value(folder, "input_cm_error_mv")
    if abs(error_mv) > INPUT_CM_LIMIT_MV:
        raise MeasurementError(
            f"summing-node common mode is {error_mv:.3g} mV from VICM, beyond {INPUT_CM_LIMIT_MV:g} mV, "
            "so the bench is measured at a point that the stage never reaches")
    return error_mv


def command(name, handlers, arguments, action):
    """Run the handler that the one argument names. Bad input exits with 1 and says why."""
    if len(arguments) != 1 or arguments[0] not in handlers:
        print(f"usage: python3 -m {name} {{{','.join(handlers)}}}", file=sys.stderr)
        return 2
    try:
        action(handlers[arguments[0]])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
