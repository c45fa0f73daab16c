from kodyn import template
from kodyn.drawing import Canvas


def build():
    name = "kodyn_tap"
    canvas = Canvas(name, template.WIDTHS[name], {"VDD": "INOUT", "VSS": "INOUT"})
    canvas.frame()

    # TIES UNDER THE RAILS
    # The tie stripes run to both sides and their contacts sit on the kit's
    # rail contact grid, so they merge with a kit cell's ties in any abutment.
    tie_half = 150
    for y in (0, template.HEIGHT):
        canvas.box("Activ", 0, y - tie_half, canvas.width, y + tie_half)
        for x in range(template.SITE // 2, canvas.width, template.SITE):
            canvas.contact(x, y)
    return canvas.finish()
