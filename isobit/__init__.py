"""isobit"""
