# Trim procedure: the drawn trim step is larger than the design step

## Symptom

Run on the model of the extracted core at tt, 25 C, the production trim procedure measured -0.042% of gain
error for bank A at code 8 and chose code 7, while the model's own bank line put code 8 nearer a gain of two.

## Cause

The procedure turned the measured error into codes with the design step of 0.0808% a code. On the
extraction one code moves the gain by 0.093% (bank A) and 0.092% (bank B), so an error just over half a
design step was less than half a drawn step.

## Fix

When the first estimate moves a code, the procedure measures the same transitions again at the predicted
codes and takes the code nearest two on the line through both measurements. It then keeps 8 and 7 in 220
conversions, and a known-answer test covers a drawn step 15% above the design step.
