# =============================================================================
# saturation.py  Least saturation margin over the OTA devices
# =============================================================================

from typing import NamedTuple

from pemcas.waveform import MeasurementError, finite_number

VSAT_AGREEMENT = 1e-3
CONDUCTING_SHARE = 0.1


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
        vsat = device_vsat(name, params)
        if least is None or vsat < least.vsat:
            least = Margin(vsat, name)
    return least


def device_vsat(name, params):
    """PSP's vsat of one device, checked against vds - vdss where the listing has both."""
    if "vsat" not in params:
        raise MeasurementError(f"device {name!r} has no vsat")
    vsat = finite_number(params["vsat"], f"vsat of {name}")
    if "vds" in params and "vdss" in params:
        difference = vsat - (params["vds"] - params["vdss"])
        if abs(difference) > VSAT_AGREEMENT:
            raise MeasurementError(
                f"device {name!r}: vsat {vsat} differs from vds - vdss "
                f"{params['vds'] - params['vdss']} by {difference * 1e3:.3f} mV")
    return vsat


# =============================================================================
# Margin levels
# =============================================================================

def listed_device(devices, prefix, key):
    """Full name and values of the one listed device whose instance path is prefix + key."""
    names = [name for name in devices if name.startswith(f"{prefix}{key}.")]
    if len(names) != 1:
        raise MeasurementError(f"device {prefix}{key} is listed {len(names)} times, not once")
    return names[0], devices[names[0]]


def level_margin(devices, prefix, keys, conducting_only=False):
    """Least vsat in volts over the named devices, and its device.

    With conducting_only, a device that carries less than a tenth of the
    group's summed drain current is passed over, as the fast tail fingers
    are in slow mode, where they still print a vsat from their leakage.
    """
    keys = list(keys)
    if not keys:
        raise MeasurementError("no devices named for the level")
    listed = [listed_device(devices, prefix, key) for key in keys]

    # Conducting devices
    if conducting_only:
        currents = {}
        for name, params in listed:
            if "ids" not in params:
                raise MeasurementError(f"device {name!r} has no ids")
            currents[name] = abs(finite_number(params["ids"], f"ids of {name}"))
        total = sum(currents.values())
        if total <= 0:
            raise MeasurementError(f"none of {', '.join(keys)} conducts")
        listed = [(name, params) for name, params in listed if currents[name] >= CONDUCTING_SHARE * total]

    least = None
    for name, params in listed:
        vsat = device_vsat(name, params)
        if least is None or vsat < least.vsat:
            least = Margin(vsat, name)
    return least


def mismatch_pass(gain_db, margin_mv, min_gain_db=56.0, min_margin_mv=50.0):
    gain = finite_number(gain_db, "gain_db")
    margin = finite_number(margin_mv, "margin_mv")
    return 1.0 if gain >= min_gain_db and margin >= min_margin_mv else 0.0
