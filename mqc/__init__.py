"""magquadclock measurements and loop model"""
