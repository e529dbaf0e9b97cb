*ng_script
* settled-record rule at the stop `now`, on the tail probe's current
* Two windows of two halves, each half `half` long, end at now and at now - lag. Each must move less than
* 0.15% between its halves, and their means must agree within 0.15%, since one window straddling an
* overshoot peak has equal halves. The post holds the same record to 0.2%, so it never finds unsettled a
* record that the deck took as settled. A failed meas keeps its old value, so each half starts from a
* value that reads as moving.
let tail_first = 0
let tail_second = 1
let early_first = 0
let early_second = 1
let tail_start = now - 2 * half
let tail_middle = now - half
let early_end = now - lag
let early_start = early_end - 2 * half
let early_middle = early_end - half
meas tran tail_first avg i(vtail_probe) from=tail_start to=tail_middle
meas tran tail_second avg i(vtail_probe) from=tail_middle to=now
meas tran early_first avg i(vtail_probe) from=early_start to=early_middle
meas tran early_second avg i(vtail_probe) from=early_middle to=early_end

let tail_final = (tail_first + tail_second) / 2
let early_final = (early_first + early_second) / 2
let tail_flat = abs(tail_second - tail_first) lt 1.5e-3 * abs(tail_final)
let early_flat = abs(early_second - early_first) lt 1.5e-3 * abs(early_final)
let agree = abs(tail_final - early_final) lt 1.5e-3 * abs(tail_final)
let settled = tail_flat & early_flat & agree
