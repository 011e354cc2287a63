* supply, bias and references, ramped together
vsup vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 10u)
vrefp refp 0 pwl(0 0 1u 0.8)
vrefn refn 0 pwl(0 0 1u 0.4)

* trim at no correction
vt3 trim3 0 pwl(0 0 1u {vdd})
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
