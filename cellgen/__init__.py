"""Cell generator for the channelbridge library on IHP SG13G2."""
