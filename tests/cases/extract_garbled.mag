edgestrike extraction case: a layout file whose first line is not "magic"
<< nwell >>
rect -38 261 1510 582
<< end
