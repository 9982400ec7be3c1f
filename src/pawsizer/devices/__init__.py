"""Device data of the kit's switches"""

from .characterise import characterise
from .classes import DeviceClass, device_classes
from .kit import KitError
from .lookup import Devices
from .resistance import on_resistance
from .tables import Curve, DeviceData, DeviceDataError

__all__ = ["Curve", "DeviceClass", "DeviceData", "DeviceDataError", "Devices", "KitError",
           "characterise", "device_classes", "on_resistance"]
