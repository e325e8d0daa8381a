set_timing_derate -early\
    -data 0.9000
set_timing_derate -early -clock 0.9000
set_timing_derate -late 1.0400
