* bias chain of lpf3, shared by the node testbenches of the model
xctl vdd 0 en pd run run_b control
xcore vdd 0 run run_b nbias ibn icn isr icm ibn ibuf ready ready_b bias_core
xbias vdd 0 ibn icn isr icm vbp vcp vrefp vrefn ready ready_b release release_b bias_cascode
cwbp vbp 0 50f
cwbn ibn 0 50f
cwcp vcp 0 30f
cwcn icn 0 30f
