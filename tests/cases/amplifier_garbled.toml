[strongarm]
input_w = 8.00
input_l = 0.13
tail_w = [2.00
