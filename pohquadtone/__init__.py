"""pohquadtone measurement and bench support"""
