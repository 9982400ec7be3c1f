"""Device classes that the layout draws"""

from dataclasses import dataclass

from ..cells import (GATE_LENGTH_NM, INVERTER_ROLES, WIDTH_FLOOR_NM, Mos, ParameterError,
                     to_nm)
from ..layout.mos import interior_diffusion_um


@dataclass(frozen=True)
class DeviceClass:
    """One finger of one kind, width and gate length, with the cells that use it."""

    kind: str
    finger_nm: int
    length_nm: int
    users: tuple = ()

    def finger(self):
        return Mos(self.kind, 1, self.finger_nm, self.length_nm)

    model = property(lambda self: self.finger().model)
    finger_um = property(lambda self: self.finger().finger_um)
    length_um = property(lambda self: self.finger().length_um)

    @property
    def name(self):
        def um(nm):
            return f"{nm / 1000:g}".replace(".", "p")
        return f"{self.kind}fet_w{um(self.finger_nm)}_l{um(self.length_nm)}"

    def diffusion(self):
        """Area (um2) and perimeter (um) of each side, as Magic extracts an inner finger."""
        return interior_diffusion_um(self.finger())

    def spice(self):
        """Model and instance parameters of one finger."""
        area, perimeter = self.diffusion()
        return (f"{self.model} L={self.length_um:g} W={self.finger_um:g} "
                f"as={area:g} ad={area:g} ps={perimeter:g} pd={perimeter:g}")

    def identity(self):
        return (self.kind, self.finger_nm, self.length_nm)


def drawn_devices(spec):
    """One finger of every drawn device, by role, the minimum inverter included."""
    drawn = dict(spec.fingers)
    widths = {"inverter_n": spec.drivers.n_um, "inverter_p": spec.drivers.p_um}
    for role, kind in INVERTER_ROLES.items():
        key = f"drivers.{kind}"
        try:
            drawn[role] = Mos(kind, 1, to_nm(widths[role], key), GATE_LENGTH_NM)
        except ParameterError as error:
            text = str(error)
            if not text.startswith(key):
                text = f"{key}: {text}"
            raise ParameterError(f"{spec.path}: {text}") from None
    return drawn


def device_classes(spec, extra=()):
    """The drawn classes, the 0.42 um floor at every drawn kind and length, and extras."""
    users = {}
    for role, mos in drawn_devices(spec).items():
        users.setdefault((mos.kind, mos.finger_nm, mos.length_nm), []).append(role)
    for kind, _, length in list(users):
        roles = users.setdefault((kind, WIDTH_FLOOR_NM, length), [])
        if "floor" not in roles:
            roles.append("floor")
    for entry in extra:
        key = (entry.kind, to_nm(entry.finger_um, "devices.extra.finger_um"),
               to_nm(entry.length_um, "devices.extra.length_um"))
        users.setdefault(key, []).append("extra")
    classes = [DeviceClass(kind, width, length, tuple(roles))
               for (kind, width, length), roles in users.items()]
    for item in classes:
        item.finger()
    return sorted(classes, key=lambda item: (item.kind, item.length_nm, item.finger_nm))
