cell = "ebp_garbled"
inputs = ["A", "B"
