"""ravtrim class-E stage with shunt trim"""
