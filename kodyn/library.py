from kodyn import bit
from kodyn.leaf import cpg, dyn8, out, tap

BUILDERS = {
    "cpg": cpg.build,
    "dyn8": dyn8.build,
    "out_x2": out.build,
    "tap": tap.build,
    "cpgmux8_x2": bit.build,
}
