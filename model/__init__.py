"""isospan edge-by-edge loop model"""
