"""junrect sizing model"""
