# Bias: start-up pull-up too long for the model

The start-up pull-up M10 was first sized at W/L = 0.42/20 to draw as little as possible. In a scratch run at ss and 105 C, ngspice stopped in the BSIM4 parameter check with a negative Pclm for that geometry, so no transient ran. The continuous models are not fitted that far out in length.

M10 is now 0.42/8. It draws about 1 uA while the bias runs, which is inside the bias power budget, and every corner and crossing runs.
