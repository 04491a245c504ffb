# Pin shapes as drawn metal for the DRC deck
import pya

# Copy every pin shape (datatype 16) of li1 and met1 to met5 to its drawing
# datatype (20). The flow draws port pins on the pin datatype alone, and the
# kit's deck reads only drawn metal, so without the copy it misses the pins.
layout = pya.Layout()
layout.read(input)
for layer in (67, 68, 69, 70, 71, 72):
    pin = layout.find_layer(layer, 16)
    if pin is None:
        continue
    drawn = layout.layer(layer, 20)
    for cell in layout.each_cell():
        cell.shapes(drawn).insert(cell.shapes(pin))
layout.write(output)
