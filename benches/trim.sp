* trim code of each process corner, chosen from doc/trim-sweep.md (make sweep-trim) as the code
* whose map is chaotic at the corner's own supply and temperature with the most map rows met
.param trim_code = {proc < 0 ? 14 : proc > 0 ? 4 : 11}
