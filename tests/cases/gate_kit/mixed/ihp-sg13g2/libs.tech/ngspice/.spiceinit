* case kit
