* ---------------------------------------------------------------
* divider_off.sp  divider in standby: en low, bias currents off
* ---------------------------------------------------------------
vvcc   vcc  0    {vcc}
vvdd   vdd  0    {vdd}
ven    en   0    0
vsp    tp   0    {vdd}
vsn    tn   0    {vdd}

* the bias block removes ib in standby: the pins see only its off mirrors
xdiv   tp   tn   d16  en   ib1  ib2  ibc  vcc  vdd  0  divider
xoff1  ib1  0    cparasitic c=1f
xoff2  ib2  0    cparasitic c=1f
xoff3  ibc  0    cparasitic c=1f
xld16  d16  0    cparasitic c=7f

.control
set num_threads=1
op
set filetype=binary
write off.raw all
.endc
