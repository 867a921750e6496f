# =============================================================================
# saturation.py  Least saturation margin over the OTA devices
# =============================================================================

from typing import NamedTuple

from pemcas.waveform import MeasurementError, finite_number

VSAT_AGREEMENT = 1e-3


class Margin(NamedTuple):
    vsat: float
    device: str


def saturation_margin(devices, prefix, excused, expected_count):
    """Least vsat in volts over the devices under prefix, and its device.

    PSP gives vsat as vds - vdss, so a device whose three values disagree by
    more than 1 mV marks a garbled file.
    """
    if expected_count < 1:
        raise MeasurementError(f"expected count must be at least 1, is {expected_count}")
    kept = {name: params for name, params in devices.items() if name.startswith(prefix)}

    # Excused devices
    for name, reason in excused.items():
        if name not in kept:
            raise MeasurementError(f"excused device {name!r} is not among the devices under {prefix!r}")
        if not isinstance(reason, str) or not reason.strip():
            raise MeasurementError(f"excused device {name!r} has no written reason")
        del kept[name]

    if len(kept) != expected_count:
        raise MeasurementError(
            f"{len(kept)} devices under {prefix!r} after {len(excused)} excused, "
            f"expected {expected_count}")

    # Margin per device
    least = None
    for name, params in kept.items():
        if "vsat" not in params:
            raise MeasurementError(f"device {name!r} has no vsat")
        vsat = finite_number(params["vsat"], f"vsat of {name}")
        if "vds" in params and "vdss" in params:
            difference = vsat - (params["vds"] - params["vdss"])
            if abs(difference) > VSAT_AGREEMENT:
                raise MeasurementError(
                    f"device {name!r}: vsat {vsat} differs from vds - vdss "
                    f"{params['vds'] - params['vdss']} by {difference * 1e3:.3f} mV")
        if least is None or vsat < least.vsat:
            least = Margin(vsat, name)
    return least


def mismatch_pass(gain_db, margin_mv, min_gain_db=56.0, min_margin_mv=50.0):
    gain = finite_number(gain_db, "gain_db")
    margin = finite_number(margin_mv, "margin_mv")
    return 1.0 if gain >= min_gain_db and margin >= min_margin_mv else 0.0
