"""Device data of the kit's switches"""

from .characterise import Devices, characterise
from .classes import DeviceClass, device_classes
from .kit import KitError
from .tables import Curve, DeviceData, DeviceDataError, on_resistance

__all__ = ["Curve", "DeviceClass", "DeviceData", "DeviceDataError", "Devices", "KitError",
           "characterise", "device_classes", "on_resistance"]
