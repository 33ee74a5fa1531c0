# Filter model
