* PORTS OF THE WHOLE IP
* Every bench sets lo_open and if_open (open-circuit peak volts) and drives range_open itself.
* LO 4 dBm available from 50 ohm is 1.002 V open circuit, IF -30 dBm available from 100 ohm
* differential is 28.3 mV.
vcc vcc 0 {vdd}
vlo lo_open 0 sin(0 {lo_open} 138e9)
rlo lo_open lo 50
vifp ifp_open 0 sin(0 {if_open/2} 2e9)
vifn ifn_open 0 sin(0 {-if_open/2} 2e9)
rifp ifp_open ifp_ac 50
rifn ifn_open ifn_ac 50
cifp ifp_ac ifp 20p
cifn ifn_ac ifn 20p
rrange range_open range 1k
rload rf 0 50

xdut vcc 0 lo ifp ifn rf range viedra
