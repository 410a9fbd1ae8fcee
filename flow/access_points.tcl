# Pin access ahead of global routing

# Find one access point a pin before the stock pin access
# The router keeps the count for the rest of the session, and the stock step
# calls pin_access without one, so its call uses one point a pin as well.
pin_access -min_access_points 1
