* pwm (placeholder, being designed)
.subckt pwm vdd vss vp vn tri vcm pwm ibp
.ends pwm
