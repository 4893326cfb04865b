* warpnotch bench code and mode pins

* Drive the codes from capcode and qcode at supply level
vk0 k0 0 {vdd*(floor(capcode/1)-2*floor(capcode/2))}
vk1 k1 0 {vdd*(floor(capcode/2)-2*floor(capcode/4))}
vk2 k2 0 {vdd*(floor(capcode/4)-2*floor(capcode/8))}
vk3 k3 0 {vdd*(floor(capcode/8)-2*floor(capcode/16))}
vk4 k4 0 {vdd*floor(capcode/16)}
vq0 t0 0 {vdd*(floor(qcode/1)-2*floor(qcode/2))}
vq1 t1 0 {vdd*(floor(qcode/2)-2*floor(qcode/4))}
vq2 t2 0 {vdd*(floor(qcode/4)-2*floor(qcode/8))}
vq3 t3 0 {vdd*(floor(qcode/8)-2*floor(qcode/16))}
vq4 t4 0 {vdd*floor(qcode/16)}

* Hold normal mode
vtest test 0 0
vboost boost 0 0
vkick kick 0 0
