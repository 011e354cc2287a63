xrx vdd 0 inp inn refp refn ibias trim3 trim2 trim1 trim0 data tp funask_rx

* pin loads
cdata data 0 100f
rtp tp 0 10meg
ctp tp 0 10p
