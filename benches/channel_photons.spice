* Photon triggers of the channel bench, written by benches/stimulus.py
vphoton photon 0 pwl(0 0 304.5350n 0 304.5850n {vdd} 305.0350n {vdd} 305.0850n 0 1320.5350n 0
+ 1320.5850n {vdd} 1321.0350n {vdd} 1321.0850n 0 2320.5350n 0 2320.5850n {vdd} 2321.0350n {vdd}
+ 2321.0850n 0 3304.5350n 0 3304.5850n {vdd} 3305.0350n {vdd} 3305.0850n 0)
