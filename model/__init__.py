"""isospan loop model"""
