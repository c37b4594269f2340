* trim code of each process corner, the code whose map meets the most map rows at the corner's
* four points, chosen on the schematic core with the layout's wire loads
.param trim_code = {proc < 0 ? 15 : proc > 0 ? 8 : 13}
