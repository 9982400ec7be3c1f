"""Device tables by corner and class"""

from .tables import DeviceDataError


class Devices:
    """Device tables by corner and class, looked up by class or by drawn role."""

    def __init__(self, spec, classes, tables, roles, built=0):
        self.spec, self.classes, self.tables, self.roles = spec, classes, tables, roles
        self.built = built
        self.build = None

    def get(self, corner, item):
        name = item if isinstance(item, str) else item.name
        try:
            return self.tables[(corner, name)]
        except KeyError:
            raise DeviceDataError(f"no device data for {name} at {corner}") from None

    def role(self, corner, role):
        """Tables of the class that a drawn device (such as 'm1_n') uses."""
        if role not in self.roles:
            raise DeviceDataError(f"no drawn device {role!r}")
        mos = self.roles[role]
        for item in self.classes:
            if item.identity() == (mos.kind, mos.finger_nm, mos.length_nm):
                return self.get(corner, item)
        raise DeviceDataError(f"no device class for {role}")
