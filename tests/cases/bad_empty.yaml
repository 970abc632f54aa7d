# Description with no content
