# Prints the cover over the six threshold gates of the drawn pixel (build/layout/pixel.gds).
# klayout -zz -rd gds=build/layout/pixel.gds -r doc/plots/gate_cover.py
import pya

gds = globals().get("gds", "build/layout/pixel.gds")
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()


def region(layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


active = region(1)
poly = region(5)
covers = {"Metal4": region(50), "Metal5": region(67), "MIM": region(36), "TopMetal1": region(126)}

# each device's channel box in um: centre and half sizes
devices = [
    ("ON input", 3.12, 5.12, 1.0, 3.6),
    ("amplifier", 6.42, 5.12, 1.0, 3.6),
    ("OFF input", 9.72, 7.74, 1.0, 6.0),
    ("ON load", 3.12, 17.66, 1.0, 2.0),
    ("amplifier load", 6.42, 17.66, 1.0, 2.0),
    ("OFF load", 9.72, 17.66, 1.0, 2.0),
]
dbu = layout.dbu
print("device gate_um2 " + " ".join(covers))
for name, x, y, hx, hy in devices:
    box = pya.Region(pya.Box(int((x - hx) / dbu), int((y - hy) / dbu), int((x + hx) / dbu), int((y + hy) / dbu)))
    gate = active & poly & box
    area = gate.area() * dbu * dbu
    shares = [(gate & cover).area() * dbu * dbu / area for cover in covers.values()]
    print(f"{name}: {area:.2f} " + " ".join(f"{share:.3f}" for share in shares))
