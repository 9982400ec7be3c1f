"""Device classes that the layout draws"""

from dataclasses import dataclass

from ..cells import WIDTH_FLOOR_NM, Mos, to_nm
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


def drawn_devices(cells):
    """Every transistor of the cell set, by its role."""
    slice_ = cells.group_slice
    return {
        "tgate_n": cells.tgate.n, "tgate_p": cells.tgate.p,
        "m1_n": cells.m1gate.n, "m1_p": cells.m1gate.p,
        "nswitch": cells.nswitch, "pswitch": cells.pswitch,
        "inverter_n": cells.inverter.n, "inverter_p": cells.inverter.p,
        "m2": slice_.m23.n, "m3": slice_.m23.p, "m4_n": slice_.m4.n, "m4_p": slice_.m4.p,
        "m5": slice_.m5, "m6": slice_.m6,
    }


def device_classes(cells, extra=()):
    """The drawn classes, the 0.42 um floor at every drawn kind and length, and extras."""
    users = {}
    for role, mos in drawn_devices(cells).items():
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
