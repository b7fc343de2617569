kind = "cells"
[[spec]
name = "xn_high"
