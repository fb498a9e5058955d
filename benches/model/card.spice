* model card of lpf3_model; the parameters come from the node testbenches
.model lpf3m lpf3_model
+ gin1={gin1} g12={g12} go1={go1} c1={c1} tau1={tau1} pin1={pin1} p12={p12}
+ g21={g21} g23={g23} go2={go2} c2={c2} tau2={tau2} p21={p21} p23={p23}
+ g32={g32} go3={go3} c3={c3} tau3={tau3} p32={p32}
+ abuf={abuf} pbuf={pbuf}
