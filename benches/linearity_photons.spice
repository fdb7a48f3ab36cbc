* Photon triggers of the linearity bench, written by benches/stimulus.py
vphoton photon 0 pwl(0 0 181.5194n 0 181.5694n {vdd} 182.0194n {vdd} 182.0694n 0 2181.5194n 0
+ 2181.5694n {vdd} 2182.0194n {vdd} 2182.0694n 0 4438.7069n 0 4438.7569n {vdd} 4439.2069n {vdd}
+ 4439.2569n 0 6438.7069n 0 6438.7569n {vdd} 6439.2069n {vdd} 6439.2569n 0 8695.8944n 0
+ 8695.9444n {vdd} 8696.3944n {vdd} 8696.4444n 0 10695.8944n 0 10695.9444n {vdd} 10696.3944n {vdd}
+ 10696.4444n 0 12933.0819n 0 12933.1319n {vdd} 12933.5819n {vdd} 12933.6319n 0 14933.0819n 0
+ 14933.1319n {vdd} 14933.5819n {vdd} 14933.6319n 0 17190.2694n 0 17190.3194n {vdd} 17190.7694n {vdd}
+ 17190.8194n 0 19190.2694n 0 19190.3194n {vdd} 19190.7694n {vdd} 19190.8194n 0 21427.4569n 0
+ 21427.5069n {vdd} 21427.9569n {vdd} 21428.0069n 0 23427.4569n 0 23427.5069n {vdd} 23427.9569n {vdd}
+ 23428.0069n 0 24064.6444n 0 24064.6944n {vdd} 24065.1444n {vdd} 24065.1944n 0 26064.6444n 0
+ 26064.6944n {vdd} 26065.1444n {vdd} 26065.1944n 0)
