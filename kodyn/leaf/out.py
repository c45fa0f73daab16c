from kodyn import sizes, template
from kodyn.drawing import Canvas


def build():
    name = "kodyn_out_x2"
    canvas = Canvas(name, template.WIDTHS[name], {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})
    r = canvas.rules
    canvas.frame()
    n_width, length = sizes.size_nm(name, "MN")
    p_width, _ = sizes.size_nm(name, "MP")
    n_finger = n_width // sizes.FINGERS[(name, "MN")]
    p_finger = p_width // sizes.FINGERS[(name, "MP")]
    half_rail = template.RAIL_WIDTH // 2

    # COLUMNS
    x_out = 960
    reach = canvas.sd_reach(length)
    sources = (x_out - 2 * reach, x_out + 2 * reach)
    gates = (x_out - reach, x_out + reach)
    n_low, n_high = template.NMOS_TOP - n_finger, template.NMOS_TOP
    p_low, p_high = template.PMOS_BOTTOM, template.PMOS_BOTTOM + p_finger
    edge = r.cont_size // 2 + r.cont_activ_enclosure
    canvas.box("Activ", sources[0] - edge, n_low, sources[1] + edge, n_high)
    canvas.box("Activ", sources[0] - edge, p_low, sources[1] + edge, p_high)

    # GATES
    for x in gates:
        canvas.gate(x, length, n_low - r.poly_endcap, p_high + r.poly_endcap)

    # SOURCES AND DRAIN
    for x in sources:
        canvas.column(x, n_low, n_high, "VSS", reach_low=-half_rail)
        canvas.column(x, p_low, p_high, "VDD", reach_high=template.HEIGHT + half_rail)
    canvas.column(x_out, n_low, n_high, "Y", reach_high=p_low)
    canvas.column(x_out, p_low, p_high, "Y", reach_low=n_high)
    via_half = r.via1_size // 2 + r.via1_m1_side
    canvas.box("Metal1", x_out - via_half, p_low + 200, x_out + via_half, p_high - 200, "Y")

    # INPUT
    half = r.cont_size // 2
    x_contact = x_out - 2 * half - r.m1_space
    head = half + r.cont_poly_enclosure
    canvas.box("GatPoly", x_contact - head, template.BAND_Y - head, gates[1] + length // 2, template.BAND_Y + head)
    pad_left = template.SITE - r.via1_size // 2 - r.via1_m1_endcap
    canvas.poly_contact(x_contact, template.BAND_Y, "A",
                        pad=(pad_left, x_contact + half, template.BAND_Y - half - r.cont_m1_endcap,
                             template.BAND_Y + half + r.cont_m1_endcap))
    canvas.landing(template.PIN_TRACKS[name]["A"], template.LANDINGS[name]["A"], "A")
    return canvas.finish()
