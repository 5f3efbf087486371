from aucgmc.magic import Layout
from aucgmc.primitives import bank, guard_ring, quad

NAME = "prim_ring_shared"
PORTS = bank.ports("n")[:-1] + quad.PORTS[:-1] + ["VSS"]


def devices(bank_params: bank.BankParams, quad_params: quad.QuadParams) -> list[dict]:
    """The NMOS bank's and the quad's transistors, each name and inner node led by its part."""
    found = []
    for part, parts_devices in (("bank", bank.devices(bank_params)), ("quad", quad.devices(quad_params))):
        for device in parts_devices:
            moved = {key: device[key] if device[key] in PORTS else f"{part}_{device[key]}"
                     for key in ("drain", "gate", "source")}
            found.append(dict(device, name=f"{part}_{device['name']}", **moved))
    return found


def layout(bank_params: bank.BankParams, quad_params: quad.QuadParams) -> Layout:
    """The NMOS bank with the quad at its right, bottoms aligned, in one p+ ring whose wall between
    them both share."""
    cell = Layout(NAME)
    bank_cell, bank_inside = bank.draw(bank_params)
    quad_cell, quad_inside = quad.draw(quad_params)
    dx = bank_inside.inner.x2 + guard_ring.TAP - quad_inside.inner.x1
    dy = bank_inside.inner.y1 - quad_inside.inner.y1
    cell.place(bank_cell)
    cell.place(quad_cell, dx, dy)
    guard_ring.enclose(cell, [bank_inside, quad_inside.moved(dx, dy)])
    return cell
