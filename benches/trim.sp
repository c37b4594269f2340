* trim code of each process corner, chosen from doc/trim-sweep.md (make sweep-trim)
.param trim_code = {proc < 0 ? 7 : proc > 0 ? 7 : 7}
