"""angmod measurement code: corrected bitstream mean and its post step."""
