"""Small-signal model of the follower, with its parameters taken from block simulations."""
