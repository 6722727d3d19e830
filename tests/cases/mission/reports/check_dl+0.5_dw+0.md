# Check at dl+0.5_dw+0

Made at commit 57e7b4b by `observedsigma check --at dl=0.5,dw=0 --samples 200 --seed 1000001` on the library `observedsigma__tt_025C_1v80__dl+0.5_dw+0.lib`, for inv_1, nand2_1.
